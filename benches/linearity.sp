* linearity: eight light levels up to full scale, CDS current against the measured photodiode swing
Vdd vdd 0 {vdd}
.include $ROOT/spice/column.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/onerow.inc

.param pixel_rate=4e6 tslot={1/(16*pixel_rate)} tclk0=80n
.func tshift(k) {0}
* pd holds about 32 fF with the readout stack's gates, and the light sources are set from it
.param cpd=32f texp={1.6*tslot} tframe=10u icont={0.1*cpd/tframe}
* exposures start just after the strobe in slot 15 and end early in the next sample
.param tex={tclk0+15.2*tslot}
Iref iref 0 1u
Rirefp iref 0 1G

* cycle 0 primes the pixel; cycles 1 to 8 read swings of 25 mV to 200 mV
.ic v(pd0)={vdd-1.25}
Il0 pd0 0 pwl(0 {icont}
+ {tex+0*16*tslot} {icont} {tex+0*16*tslot+0.5n} {0.025*cpd/texp} {tex+0*16*tslot+texp} {0.025*cpd/texp} {tex+0*16*tslot+texp+0.5n} {icont}
+ {tex+1*16*tslot} {icont} {tex+1*16*tslot+0.5n} {0.05*cpd/texp} {tex+1*16*tslot+texp} {0.05*cpd/texp} {tex+1*16*tslot+texp+0.5n} {icont}
+ {tex+2*16*tslot} {icont} {tex+2*16*tslot+0.5n} {0.075*cpd/texp} {tex+2*16*tslot+texp} {0.075*cpd/texp} {tex+2*16*tslot+texp+0.5n} {icont}
+ {tex+3*16*tslot} {icont} {tex+3*16*tslot+0.5n} {0.1*cpd/texp} {tex+3*16*tslot+texp} {0.1*cpd/texp} {tex+3*16*tslot+texp+0.5n} {icont}
+ {tex+4*16*tslot} {icont} {tex+4*16*tslot+0.5n} {0.125*cpd/texp} {tex+4*16*tslot+texp} {0.125*cpd/texp} {tex+4*16*tslot+texp+0.5n} {icont}
+ {tex+5*16*tslot} {icont} {tex+5*16*tslot+0.5n} {0.15*cpd/texp} {tex+5*16*tslot+texp} {0.15*cpd/texp} {tex+5*16*tslot+texp+0.5n} {icont}
+ {tex+6*16*tslot} {icont} {tex+6*16*tslot+0.5n} {0.175*cpd/texp} {tex+6*16*tslot+texp} {0.175*cpd/texp} {tex+6*16*tslot+texp+0.5n} {icont}
+ {tex+7*16*tslot} {icont} {tex+7*16*tslot+0.5n} {0.2*cpd/texp} {tex+7*16*tslot+texp} {0.2*cpd/texp} {tex+7*16*tslot+texp+0.5n} {icont})

.control
set num_threads=1
save v(pd0) i(Viout) v(tslot_v) v(tclk0_v)
tran 1n 2.34u 0 1n
let tslot = v(tslot_v)[0]
let tclk0 = v(tclk0_v)[0]
let cycle = 1
while cycle < 9
  let tsmp = tclk0 + (16*cycle + 6)*tslot
  let tw1 = tclk0 + (16*cycle + 13)*tslot
  let tw2 = tclk0 + (16*cycle + 15)*tslot
  meas tran pd_int find v(pd0) at=$&tsmp
  meas tran pd_rst avg v(pd0) from=$&tw1 to=$&tw2
  meas tran icds avg i(Viout) from=$&tw1 to=$&tw2
  let swing = pd_rst - pd_int
  echo "linpoint $&swing $&icds $&pd_rst"
  let cycle = cycle + 1
end
.endc
.end
