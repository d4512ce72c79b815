* power: mean power of the supply and every bench bias source over four full-scale pixel cycles
Vdd vdd 0 {vdd}
.include $ROOT/spice/column.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/onerow.inc

.param pixel_rate=4e6 tslot={1/(16*pixel_rate)} tclk0=80n
.func tshift(k) {0}
* pd holds about 32 fF with the readout stack's gates, and the light sources are set from it
.param cpd=32f texp={1.6*tslot} tframe=10u swing=0.16
* exposures start just after the strobe in slot 15 and end early in the next sample
.param tex={tclk0+15.2*tslot} iexp={swing*cpd/texp} icont={swing*cpd/tframe}
Iref iref 0 1u
Rirefp iref 0 1G

* cycle 0 primes the pixel; cycles 1 to 4 read full scale
.ic v(pd0)={vdd-1.25}
Il0 pd0 0 pwl(0 {icont}
+ {tex} {icont} {tex+0.5n} {iexp} {tex+texp} {iexp} {tex+texp+0.5n} {icont}
+ {tex+16*tslot} {icont} {tex+16*tslot+0.5n} {iexp} {tex+16*tslot+texp} {iexp} {tex+16*tslot+texp+0.5n} {icont}
+ {tex+32*tslot} {icont} {tex+32*tslot+0.5n} {iexp} {tex+32*tslot+texp} {iexp} {tex+32*tslot+texp+0.5n} {icont}
+ {tex+48*tslot} {icont} {tex+48*tslot+0.5n} {iexp} {tex+48*tslot+texp} {iexp} {tex+48*tslot+texp+0.5n} {icont})

.control
set num_threads=1
save v(vdd) i(Vdd) v(vref_s) i(Bvref) v(vrst_s) i(Bvrst) v(vrr_s) i(Bvrr) v(iout_s) i(Biout) v(tslot_v) v(tclk0_v)
tran 1n 1.34u 0 1n
let tslot = v(tslot_v)[0]
let tclk0 = v(tclk0_v)[0]
let total = -(v(vdd)*i(Vdd) + v(vref_s)*i(Bvref) + v(vrst_s)*i(Bvrst) + v(vrr_s)*i(Bvrr) + v(iout_s)*i(Biout))
let supply = -v(vdd)*i(Vdd)
let tstart = tclk0 + 16*tslot
let tstop = tclk0 + 80*tslot
meas tran pavg avg total from=$&tstart to=$&tstop
meas tran psupply avg supply from=$&tstart to=$&tstop
let avg_uw = pavg*1e6
let supply_uw = psupply*1e6
echo "supply_uw = $&supply_uw"
echo "avg_uw = $&avg_uw"
.endc
.end
