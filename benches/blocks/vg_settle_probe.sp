* vg settle probe: the front end's output against iout over the settle bench's cycles at speed
Vdd vdd 0 {vdd}
.include $ROOT/spice/core.spice
.include $ROOT/spice/column.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/onerow.inc

.param pixel_rate=4e6 tslot={1/(16*pixel_rate)} tclk0=80n thold=2u hold=0
.param cpd=10f texp={1.6*tslot} tframe=10u swing=0.16
.param iexp={swing*cpd/texp} icont={swing*cpd/tframe}
Iref iref 0 1u
Rirefp iref 0 1G

* edge k presents slot k mod 16 of cycle k/16; the holds sit in the quarter slot before edges 38, 48, 54 and 64
.param e38={tclk0+38*tslot-tslot/4} e48={tclk0+48*tslot-tslot/4+thold}
.param e54={tclk0+54*tslot-tslot/4+2*thold} e64={tclk0+64*tslot-tslot/4+3*thold}
* hold length, read back for the held pass's own edge times
Vthold thold_v 0 {thold}
Rthold thold_v 0 1G
.func held(t0) {min(max(time-t0,0),thold)}
.func inside(t0) {(time>t0)*(time<t0+thold)}

* held pass: every recorded edge from index 38 (slot 6 of cycle 2) on waits thold, and again from 48, 54 and 64
.func tshift(k) {hold*thold*((k>=38) + (k>=48) + (k>=54) + (k>=64))}

* phase time: real time less the time spent holding
Btau tau 0 V = time - {hold}*(held({e38}) + held({e48}) + held({e54}) + held({e64}))
Bholding holding 0 V = {hold}*(inside({e38}) + inside({e48}) + inside({e54}) + inside({e64}))

* light in phase time: exposure in slots 15 and 0 before cycle 2, a 40-row frame's photocurrent until cycle 2's reset ends, none while holding
.func step(x) {0.5*(1 + tanh(x/0.2n))}
.param texp0={tclk0+31.2*tslot} toff={tclk0+40*tslot}
.ic v(pd0)={vdd-1.25}
Bl pd0 0 I = (1 - v(holding))*({iexp}*(step(v(tau)-{texp0}) - step(v(tau)-{texp0}-{texp})) + {icont}*(step(v(tau)-{texp0}) - step(v(tau)-{toff})))

.control
set num_threads=1

* front end's net current into the output diode (J less memory less copy) and iout, each averaged over slots 13 and 14
set c2 = @m.xcol.xcore.xvg.xc2.msky130_fd_pr__nfet_01v8[id]
set mc = @m.xcol.xcore.xmem.xmc.msky130_fd_pr__nfet_01v8[id]
set jc = @m.xcol.xcore.xmem.xjc.msky130_fd_pr__pfet_01v8[id]
save v(tslot_v) v(tclk0_v) i(Viout) $c2 $mc $jc
tran 1n 1.09u 0 1n
let front = abs($jc) - abs($mc) - abs($c2)
let ts = v(tslot_v)[0]
let t0 = v(tclk0_v)[0]
let t = ts
set tsv = "$&t"
let t = t0
set t0v = "$&t"
foreach cyc 1 2 3
  let ta = $t0v + ($cyc*16 + 13)*$tsv
  let tb = $t0v + ($cyc*16 + 15)*$tsv
  meas tran front_a avg front from=ta to=tb
  meas tran iout_a avg i(Viout) from=ta to=tb
  let front_na = front_a*1e9
  let iout_na = iout_a*1e9
  echo "front{$cyc}_na = $&front_na"
  echo "iout{$cyc}_na = $&iout_na"
end
.endc
.end
