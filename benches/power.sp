* power: mean power of the supply and every bench bias source over four full-scale pixel cycles
Vdd vdd 0 {vdd}
.include $ROOT/spice/core.spice
.include $ROOT/spice/column.spice
.include $ROOT/benches/seqdrive1.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/clock.inc
.include $ROOT/benches/onerow.inc

.param pixel_rate=4e6 tslot={1/(16*pixel_rate)} tclk0=80n
.param cpd=10f texp=90n tframe=10u swing=0.16
.param tex={tclk0+9.5*tslot} iexp={swing*cpd/texp} icont={swing*cpd/tframe}
Iref iref 0 1u
Rirefp iref 0 1G

* cycle 1 primes the pixel; cycles 2 to 5 read full scale
Il0 pd0 0 pwl(0 {icont}
+ {tex} {icont} {tex+0.5n} {iexp} {tex+texp} {iexp} {tex+texp+0.5n} {icont}
+ {tex+16*tslot} {icont} {tex+16*tslot+0.5n} {iexp} {tex+16*tslot+texp} {iexp} {tex+16*tslot+texp+0.5n} {icont}
+ {tex+32*tslot} {icont} {tex+32*tslot+0.5n} {iexp} {tex+32*tslot+texp} {iexp} {tex+32*tslot+texp+0.5n} {icont}
+ {tex+48*tslot} {icont} {tex+48*tslot+0.5n} {iexp} {tex+48*tslot+texp} {iexp} {tex+48*tslot+texp+0.5n} {icont})

.control
set num_threads=1
save v(vdd) i(Vdd) v(vref_s) i(Bvref) v(vrst_s) i(Bvrst) v(vrr_s) i(Bvrr) v(iout_s) i(Biout) v(clk_s) i(Vclk) v(rstn_s) i(Vrstn) v(tslot_v) v(tclk0_v)
tran 0.1n 1.34u
let tslot = v(tslot_v)[0]
let tclk0 = v(tclk0_v)[0]
let total = -(v(vdd)*i(Vdd) + v(vref_s)*i(Bvref) + v(vrst_s)*i(Bvrst) + v(vrr_s)*i(Bvrr) + v(iout_s)*i(Biout) + v(clk_s)*i(Vclk) + v(rstn_s)*i(Vrstn))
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
