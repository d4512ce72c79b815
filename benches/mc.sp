* mc: CDS offset and decisions of one mismatch sample against its nominal pass
Vdd vdd 0 {vdd}
.include $ROOT/spice/core.spice
.include $ROOT/spice/column.spice
.include $ROOT/benches/seqdrive1.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/clock.inc
.include $ROOT/benches/onerow.inc

.param pixel_rate=4e6 tslot={1/(16*pixel_rate)} tclk0=80n
.param cpd=10f texp=90n tframe=10u
* threshold-level light (about 1 uA of CDS current) and 10 % of full scale
.param swthr=0.08 swlow=0.016
* decision thresholds, set from the nominal pass
.param ilow=1u ihigh=1u
Vmm mmflag 0 {MC_MM_SWITCH}
Rmm mmflag 0 1k

* cycle 1 primes the pixel; exposures before cycles 2 to 4 (threshold) and 5 (10 %)
.param tex={tclk0+9.5*tslot}
.param ithr={swthr*cpd/texp} ilo10={swlow*cpd/texp} icont={swthr*cpd/tframe}
Il0 pd0 0 pwl(0 {icont}
+ {tex} {icont} {tex+0.5n} {ithr} {tex+texp} {ithr} {tex+texp+0.5n} {icont}
+ {tex+16*tslot} {icont} {tex+16*tslot+0.5n} {ithr} {tex+16*tslot+texp} {ithr} {tex+16*tslot+texp+0.5n} {icont}
+ {tex+32*tslot} {icont} {tex+32*tslot+0.5n} {ithr} {tex+32*tslot+texp} {ithr} {tex+32*tslot+texp+0.5n} {icont}
+ {tex+48*tslot} {icont} {tex+48*tslot+0.5n} {ilo10} {tex+48*tslot+texp} {ilo10} {tex+48*tslot+texp+0.5n} {icont})
Iref iref 0 pwl(0 1u {tclk0+32*tslot} 1u {tclk0+32*tslot+1n} {ilow} {tclk0+48*tslot} {ilow} {tclk0+48*tslot+1n} {ihigh})
Rirefp iref 0 1G

.control
set num_threads=1
op
let mm = v(mmflag)
set mmsample = "$&mm"
save v(q) i(Viout) @m.xcol.xrow0.xm2.msky130_fd_pr__pfet_01v8[id] v(tslot_v) v(tclk0_v)

* nominal pass
alterparam mc_mm_switch = 0
reset
tran 0.1n 1.33u
let tslot = v(tslot_v)[0]
let tclk0 = v(tclk0_v)[0]
let t12 = tclk0 + (16+12)*tslot
let t14 = tclk0 + (16+14)*tslot
let t6 = tclk0 + (16+6)*tslot
let t12low = tclk0 + (64+12)*tslot
let t14low = tclk0 + (64+14)*tslot
meas tran s_nom avg i(Viout) from=$&t12 to=$&t14
meas tran s_low_nom avg i(Viout) from=$&t12low to=$&t14low
meas tran ipix_int find @m.xcol.xrow0.xm2.msky130_fd_pr__pfet_01v8[id] at=$&t6
meas tran ipix_rst find @m.xcol.xrow0.xm2.msky130_fd_pr__pfet_01v8[id] at=$&t14
let diff = abs(ipix_int - ipix_rst)
let lo = diff - 60e-9
let hi = diff + 60e-9
set ilow = "$&lo"
set ihigh = "$&hi"
let diff_na = diff*1e9
echo "pixel_diff_na = $&diff_na"

* sample pass
alterparam mc_mm_switch = $mmsample
alterparam ilow = $ilow
alterparam ihigh = $ihigh
reset
tran 0.1n 1.33u
meas tran s_mc avg i(Viout) from=$&t12 to=$&t14
meas tran s_low_mc avg i(Viout) from=$&t12low to=$&t14low
let tq3 = tclk0 + (32+15.5)*tslot
let tq4 = tclk0 + (48+15.5)*tslot
meas tran q_below find v(q) at=$&tq3
meas tran q_above find v(q) at=$&tq4
let offset = (s_mc - tran1.s_nom)*1e9
let offset_low = (s_low_mc - tran1.s_low_nom)*1e9
let ok = (q_below > 0.9) * (q_above < 0.9)
echo "offset_na = $&offset"
echo "offset_low_na = $&offset_low"
echo "decide_ok = $&ok"
.endc
.end
