* function: the whole column with its sequencer reads 8 rows against a 1 uA threshold

.param pixel_rate=4e6 tslot={1/(16*pixel_rate)} tclk0=80n
* pd holds about 32 fF with the readout stack's gates, and the light sources are set from it
.param ithr=1u cpd=32f texp=90n tframe={10/(pixel_rate/4e6)*1u}

* swing of each row in V: saturated, dark, then alternately above and below threshold
* the saturated row stops near 0.15 V and gets no light after its exposure, because ngspice loses convergence where pd crosses ground and the reset device starts to clamp it
.param sw0={0.7*(vdd-1.25)} sw1=0 sw2=0.2 sw3=0.02 sw4=0.16 sw5=0.04 sw6=0.14 sw7=0.05

Vdd vdd 0 {vdd}

.include $ROOT/spice/column.spice
.include $ROOT/benches/seqdrive8.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/clock.inc
Iref iref 0 {ithr}
Rirefp iref 0 1G

* each row's swing, read back for the report
Vlight0 lightv0 0 {sw0}
Vlight1 lightv1 0 {sw1}
Vlight2 lightv2 0 {sw2}
Vlight3 lightv3 0 {sw3}
Vlight4 lightv4 0 {sw4}
Vlight5 lightv5 0 {sw5}
Vlight6 lightv6 0 {sw6}
Vlight7 lightv7 0 {sw7}

* every sequenced pd starts at the reset level, as after the previous frame
.ic v(pd0)={vdd-1.25} v(pd1)={vdd-1.25} v(pd2)={vdd-1.25} v(pd3)={vdd-1.25}
.ic v(pd4)={vdd-1.25} v(pd5)={vdd-1.25} v(pd6)={vdd-1.25} v(pd7)={vdd-1.25}

* light: an exposure pulse after the row's first reset, and a 40-row frame's photocurrent throughout
.param tex0={tclk0+9.5*tslot}
Il0 pd0 0 pwl(0 0 {tex0} 0 {tex0+0.5n} {sw0*cpd/texp} {tex0+texp} {sw0*cpd/texp} {tex0+texp+0.5n} 0)
Il1 pd1 0 pwl(0 {sw1*cpd/tframe} {tex0+1*16*tslot} {sw1*cpd/tframe} {tex0+1*16*tslot+0.5n} {sw1*cpd/texp} {tex0+1*16*tslot+texp} {sw1*cpd/texp} {tex0+1*16*tslot+texp+0.5n} {sw1*cpd/tframe})
Il2 pd2 0 pwl(0 {sw2*cpd/tframe} {tex0+2*16*tslot} {sw2*cpd/tframe} {tex0+2*16*tslot+0.5n} {sw2*cpd/texp} {tex0+2*16*tslot+texp} {sw2*cpd/texp} {tex0+2*16*tslot+texp+0.5n} {sw2*cpd/tframe})
Il3 pd3 0 pwl(0 {sw3*cpd/tframe} {tex0+3*16*tslot} {sw3*cpd/tframe} {tex0+3*16*tslot+0.5n} {sw3*cpd/texp} {tex0+3*16*tslot+texp} {sw3*cpd/texp} {tex0+3*16*tslot+texp+0.5n} {sw3*cpd/tframe})
Il4 pd4 0 pwl(0 {sw4*cpd/tframe} {tex0+4*16*tslot} {sw4*cpd/tframe} {tex0+4*16*tslot+0.5n} {sw4*cpd/texp} {tex0+4*16*tslot+texp} {sw4*cpd/texp} {tex0+4*16*tslot+texp+0.5n} {sw4*cpd/tframe})
Il5 pd5 0 pwl(0 {sw5*cpd/tframe} {tex0+5*16*tslot} {sw5*cpd/tframe} {tex0+5*16*tslot+0.5n} {sw5*cpd/texp} {tex0+5*16*tslot+texp} {sw5*cpd/texp} {tex0+5*16*tslot+texp+0.5n} {sw5*cpd/tframe})
Il6 pd6 0 pwl(0 {sw6*cpd/tframe} {tex0+6*16*tslot} {sw6*cpd/tframe} {tex0+6*16*tslot+0.5n} {sw6*cpd/texp} {tex0+6*16*tslot+texp} {sw6*cpd/texp} {tex0+6*16*tslot+texp+0.5n} {sw6*cpd/tframe})
Il7 pd7 0 pwl(0 {sw7*cpd/tframe} {tex0+7*16*tslot} {sw7*cpd/tframe} {tex0+7*16*tslot+0.5n} {sw7*cpd/texp} {tex0+7*16*tslot+texp} {sw7*cpd/texp} {tex0+7*16*tslot+texp+0.5n} {sw7*cpd/tframe})

Xseq clk rstn vdd 0
+ sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7
+ colsel_n smp smp_n rd rrst strobe seqdrive8

Xcol pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9
+ sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 vdd vdd
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 vdd vdd
+ vref ibias iref vrr vrst colsel_n smp smp_n rd rrst strobe q iout vdd 0 column

.control
set num_threads=1
save v(q) v(vdd) v(pd0) v(pd1) v(pd2) i(Viout) v(tslot_v) v(tclk0_v)
save v(lightv0) v(lightv1) v(lightv2) v(lightv3) v(lightv4) v(lightv5) v(lightv6) v(lightv7)
tran 1n 4.1u 0 1n
let tslot = v(tslot_v)[0]
let tclk0 = v(tclk0_v)[0]

* the first frame primes the pixels; decisions count in the second
* even rows are bright, odd rows dark
let correct = 0
foreach row 0 1 2 3 4 5 6 7
  let tq = tclk0 + (16*(8+$row) + 15.5)*tslot
  meas tran qrow find v(q) at=$&tq
  let bright = qrow gt 0.5*v(vdd)[0]
  let want = 1 - $row + 2*floor($row/2)
  let correct = correct + 1 - abs(bright - want)
  let light = v(lightv$row)[0]
  if want eq 1
    set expected = bright
  else
    set expected = dark
  end
  if bright eq 1
    set decided = bright
  else
    set decided = dark
  end
  echo "row $row swing_v $&light expected $expected q_v $&qrow decided $decided"
end
echo "correct = $&correct"
.endc
.end
