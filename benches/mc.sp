* mc: CDS offset and decisions of one mismatch sample against its nominal pass
Vdd vdd 0 {vdd}
.include $ROOT/spice/column.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/onerow.inc

.param pixel_rate=4e6 tslot={1/(16*pixel_rate)} tclk0=80n
.func tshift(k) {0}
* pd holds about 32 fF with the readout stack's gates, and the light sources are set from it
.param cpd=32f texp={1.6*tslot} tframe=10u
* threshold-level light, about 1 uA of CDS current
.param swthr=0.08
* the threshold stays fixed within a pass, because the threshold mirror's gate takes about 1 us to settle
.param ithr=1u
Iref iref 0 {ithr}
Rirefp iref 0 1G
* one sample moves about 6 nA between the default reltol and 1e-4
.options reltol=1e-4
Vmm mmflag 0 {MC_MM_SWITCH}
Rmm mmflag 0 1k

* cycle 0 primes the pixel, and cycle 1 reads an exposure at threshold level
.ic v(pd0)={vdd-1.25}
* exposures start just after the strobe in slot 15 and end early in the next sample
.param tex={tclk0+15.2*tslot}
.param iexp={swthr*cpd/texp} icont={swthr*cpd/tframe}
Il0 pd0 0 pwl(0 {icont}
+ {tex} {icont} {tex+0.5n} {iexp} {tex+texp} {iexp} {tex+texp+0.5n} {icont})

.control
set num_threads=1
op
let mm = v(mmflag)
set mmsample = "$&mm"

* The extracted core's devices carry the extractor's names, so only the pixel, outside the core,
* is read by device here. benches/blocks/mc_split.sp splits the core's share on the schematic.
set pix = @m.xcol.xrow0.xm3.msky130_fd_pr__pfet_01v8[id]

* nominal pass; reset clears the save list, so it follows every reset
alterparam mc_mm_switch = 0
reset
save v(q) v(vdd) i(Viout) $pix v(tslot_v) v(tclk0_v)
tran 1n 0.58u 0 1n
let tslot = v(tslot_v)[0]
let tclk0 = v(tclk0_v)[0]
* times as variables, because later passes open plots of their own
let t = tclk0 + (16+6)*tslot
set t6 = "$&t"
let t = tclk0 + (16+13)*tslot
set t13 = "$&t"
let t = tclk0 + (16+15)*tslot
set t15 = "$&t"
let t = tclk0 + (16+15.5)*tslot
set tq = "$&t"
meas tran s_nom avg i(Viout) from=$t13 to=$t15

* the pixel's own difference: integrated at the end of the sample, reset level over the window
meas tran pix_s find $pix at=$t6
meas tran pix_r avg $pix from=$t13 to=$t15
let pixel = abs(pix_s) - abs(pix_r)
let pixel_nom = pixel
let below = pixel - 60e-9
let above = pixel + 60e-9
* at the low end of the threshold range the bright pass would ask for a negative threshold
if below lt 0
  let below = 0
end
set ibelow = "$&below"
set iabove = "$&above"
let pixel_na = pixel*1e9
let s_na = s_nom*1e9
let sys_na = (s_nom - pixel)*1e9
echo "pixel_diff_na = $&pixel_na"
echo "s_na = $&s_na"
echo "sys_na = $&sys_na"

* sample, threshold 60 nA under the pixel's own difference: bright
alterparam mc_mm_switch = $mmsample
alterparam ithr = $ibelow
reset
save v(q) v(vdd) i(Viout) $pix v(tslot_v) v(tclk0_v)
tran 1n 0.58u 0 1n
meas tran s_mc avg i(Viout) from=$t13 to=$t15
meas tran q_bright find v(q) at=$tq
meas tran pix_s find $pix at=$t6
meas tran pix_r avg $pix from=$t13 to=$t15
let d_pixel_na = (abs(pix_s) - abs(pix_r) - tran1.pixel_nom)*1e9

* sample, threshold 60 nA over it: dark
alterparam ithr = $iabove
reset
save v(q) v(vdd) i(Viout) v(tslot_v) v(tclk0_v)
tran 1n 0.58u 0 1n
meas tran q_dark find v(q) at=$tq
meas tran s_mc3 avg i(Viout) from=$t13 to=$t15

let offset = (tran2.s_mc - tran1.s_nom)*1e9
let half = 0.5*v(vdd)[0]
let ok = (tran2.q_bright gt half)*(q_dark lt half)
echo "offset_na = $&offset"
echo "decide_ok = $&ok"

* The systematic line is read with r near balance, from the mean of the two decision passes, because
* with the nominal pass's fixed 1 uA threshold r swings far in the window and pulls od through the r cascodes.
* In a sample run those passes carry the sample's offset, so it is printed for the nominal run only.
if $mmsample eq 0
  let sys_bal = (0.5*(tran2.s_mc + s_mc3) - tran1.pixel_nom)*1e9
  echo "sys_bal_na = $&sys_bal"
end

* the offset split into the pixel's own share and the core's
let d_pixel = tran2.d_pixel_na
let d_core = offset - d_pixel
echo "offset_pixel_na = $&d_pixel"
echo "offset_core_na = $&d_core"

* both sample passes must hold the same draw
let redraw = (s_mc3 - tran2.s_mc)*1e9
echo "redraw_na = $&redraw"
.endc
.end
