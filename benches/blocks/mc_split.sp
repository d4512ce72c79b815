* mc_split: the mismatch bench on the schematic core, with the CDS offset split by stage from device currents
Vdd vdd 0 {vdd}
.include $ROOT/spice/core.spice
.include $ROOT/spice/column.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/onerow.inc

.param pixel_rate=4e6 tslot={1/(16*pixel_rate)} tclk0=80n
.func tshift(k) {0}
* pd holds about 32 fF with the readout stack's gates, and the light sources are set from it
.param cpd=32f texp={1.6*tslot} tframe=10u
* threshold-level light (about 1 uA of CDS current) and 10 % of full scale
.param swthr=0.08 swlow=0.016
* the threshold stays fixed within a pass, because the threshold mirror's gate takes about 1 us to settle
.param ithr=1u
Iref iref 0 {ithr}
Rirefp iref 0 1G
* layout wiring, 35 fF on od, r and rp when set
.param cod=0 cr=0
Cod xcol.xcore.xout.od 0 {cod}
Cr xcol.xcore.r 0 {cr}
Crp xcol.xcore.xlatch.rp 0 {cr}
* one sample moves about 6 nA between the default reltol and 1e-4
.options reltol=1e-4
Vmm mmflag 0 {MC_MM_SWITCH}
Rmm mmflag 0 1k

* cycle 0 primes the pixel; exposure at threshold level before cycle 1, at 10 % before cycle 2
.ic v(pd0)={vdd-1.25}
* exposures start just after the strobe in slot 15 and end early in the next sample
.param tex={tclk0+15.2*tslot}
.param iexp={swthr*cpd/texp} ilow={swlow*cpd/texp} icont={swthr*cpd/tframe}
Il0 pd0 0 pwl(0 {icont}
+ {tex} {icont} {tex+0.5n} {iexp} {tex+texp} {iexp} {tex+texp+0.5n} {icont}
+ {tex+16*tslot} {icont} {tex+16*tslot+0.5n} {ilow} {tex+16*tslot+texp} {ilow} {tex+16*tslot+texp+0.5n} {icont})

.control
set num_threads=1
op
let mm = v(mmflag)
set mmsample = "$&mm"

* stage currents: pixel (through its row switch), virtual ground copy into m, memory, bias source J,
* overrange clamp and the threshold copy into r
set pix = @m.xcol.xrow0.xm3.msky130_fd_pr__pfet_01v8[id]
set copy = @m.xcol.xcore.xvg.xc2.msky130_fd_pr__nfet_01v8[id]
set mem = @m.xcol.xcore.xmem.xm1.msky130_fd_pr__nfet_01v8[id]
set bias = @m.xcol.xcore.xmem.xjc.msky130_fd_pr__pfet_01v8[id]
set clamp = @m.xcol.xcore.xmem.xk4.msky130_fd_pr__nfet_01v8[id]
set thr = @m.xcol.xcore.xout.xmcc.msky130_fd_pr__pfet_01v8[id]

* nominal pass; reset clears the save list, so it follows every reset
alterparam mc_mm_switch = 0
reset
save v(q) v(vdd) i(Viout) $pix $copy $mem $bias $clamp $thr v(tslot_v) v(tclk0_v)
tran 1n 0.83u 0 1n
let tslot = v(tslot_v)[0]
let tclk0 = v(tclk0_v)[0]
* times as variables, because later passes open plots of their own
let t = tclk0 + (16+6)*tslot
set t6 = "$&t"
let t = tclk0 + (16+13)*tslot
set t13 = "$&t"
let t = tclk0 + (16+15)*tslot
set t15 = "$&t"
let t = tclk0 + (32+13)*tslot
set t13low = "$&t"
let t = tclk0 + (32+15)*tslot
set t15low = "$&t"
let t = tclk0 + (16+15.5)*tslot
set tq = "$&t"
meas tran s_nom avg i(Viout) from=$t13 to=$t15
meas tran s_low_nom avg i(Viout) from=$t13low to=$t15low
meas tran thr_nom avg $thr from=$t13 to=$t15
let thr_na = abs(thr_nom)*1e9
echo "thr_copy_na = $&thr_na"

* the stage split of one pass: the memory stores at the end of slot 5 and is read over slots 13 to 15
meas tran pix_s find $pix at=$t6
meas tran pix_r avg $pix from=$t13 to=$t15
meas tran copy_s find $copy at=$t6
meas tran copy_r avg $copy from=$t13 to=$t15
meas tran bias_s find $bias at=$t6
meas tran bias_r avg $bias from=$t13 to=$t15
meas tran mem_s find $mem at=$t6
meas tran mem_r avg $mem from=$t13 to=$t15
meas tran clamp_r avg $clamp from=$t13 to=$t15
let pixel = abs(pix_s) - abs(pix_r)
let copied = copy_s - copy_r
let read = abs(bias_r) + clamp_r - mem_r - copy_r
* the memory stage in two: J moving between the sample and the read, and the held current moving
let sys_bias_na = (abs(bias_r) - abs(bias_s))*1e9
let sys_hold_na = (mem_s - mem_r)*1e9
echo "sys_bias_na = $&sys_bias_na"
echo "sys_hold_na = $&sys_hold_na"
let split_nom = vector(4)
let split_nom[0] = pixel
let split_nom[1] = copied - pixel
let split_nom[2] = read - copied
let split_nom[3] = s_nom - read

let below = pixel - 60e-9
let above = pixel + 60e-9
set ibelow = "$&below"
set iabove = "$&above"
let pixel_na = pixel*1e9
let s_na = s_nom*1e9
let sys_na = (s_nom - pixel)*1e9
let sys_vg_na = split_nom[1]*1e9
let sys_mem_na = split_nom[2]*1e9
let sys_out_na = split_nom[3]*1e9
echo "pixel_diff_na = $&pixel_na"
echo "s_na = $&s_na"
echo "sys_na = $&sys_na"
echo "sys_vg_na = $&sys_vg_na"
echo "sys_mem_na = $&sys_mem_na"
echo "sys_out_na = $&sys_out_na"

* sample, threshold 60 nA under the pixel's own difference: bright
alterparam mc_mm_switch = $mmsample
alterparam ithr = $ibelow
reset
save v(q) v(vdd) i(Viout) $pix $copy $mem $bias $clamp $thr v(tslot_v) v(tclk0_v)
tran 1n 0.83u 0 1n
meas tran s_mc avg i(Viout) from=$t13 to=$t15
meas tran s_low_mc avg i(Viout) from=$t13low to=$t15low
meas tran q_bright find v(q) at=$tq
meas tran pix_s find $pix at=$t6
meas tran pix_r avg $pix from=$t13 to=$t15
meas tran copy_s find $copy at=$t6
meas tran copy_r avg $copy from=$t13 to=$t15
meas tran bias_r avg $bias from=$t13 to=$t15
meas tran mem_r avg $mem from=$t13 to=$t15
meas tran clamp_r avg $clamp from=$t13 to=$t15
let pixel = abs(pix_s) - abs(pix_r)
let copied = copy_s - copy_r
let read = abs(bias_r) + clamp_r - mem_r - copy_r
let d_pixel_na = (pixel - tran1.split_nom[0])*1e9
let d_vg_na = (copied - pixel - tran1.split_nom[1])*1e9
let d_mem_na = (read - copied - tran1.split_nom[2])*1e9
let d_out_na = (s_mc - read - tran1.split_nom[3])*1e9

* sample, threshold 60 nA over it: dark
alterparam ithr = $iabove
reset
save v(q) v(vdd) i(Viout) v(tslot_v) v(tclk0_v)
tran 1n 0.58u 0 1n
meas tran q_dark find v(q) at=$tq
meas tran s_mc3 avg i(Viout) from=$t13 to=$t15

let offset = (tran2.s_mc - tran1.s_nom)*1e9
let offset_low = (tran2.s_low_mc - tran1.s_low_nom)*1e9
let half = 0.5*v(vdd)[0]
let ok = (tran2.q_bright gt half)*(q_dark lt half)
echo "offset_na = $&offset"
echo "offset_low_na = $&offset_low"
echo "decide_ok = $&ok"

* the offset by stage: pixel, virtual ground copy, memory, output mirror
let d_pixel = tran2.d_pixel_na
let d_vg = tran2.d_vg_na
let d_mem = tran2.d_mem_na
let d_out = tran2.d_out_na
echo "offset_pixel_na = $&d_pixel"
echo "offset_vg_na = $&d_vg"
echo "offset_mem_na = $&d_mem"
echo "offset_out_na = $&d_out"

* both sample passes must hold the same draw
let redraw = (s_mc3 - tran2.s_mc)*1e9
echo "redraw_na = $&redraw"
.endc
.end
