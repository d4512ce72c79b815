* cmem in the channel: the memory stage's systematic error and its charge injection at smp's opening
Vdd vdd 0 {vdd}
.include $ROOT/spice/core.spice
.include $ROOT/spice/column.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/onerow.inc

.param pixel_rate=4e6 tslot={1/(16*pixel_rate)} tclk0=80n
.func tshift(k) {0}
.param cpd=32f texp={1.6*tslot} tframe=10u
.param swthr=0.08 swlow=0.016
.param ithr=1u
Iref iref 0 {ithr}
Rirefp iref 0 1G
.options reltol=1e-4

* light as in the mismatch bench: threshold level before cycle 1
.ic v(pd0)={vdd-1.25}
.param tex={tclk0+15.2*tslot}
.param iexp={swthr*cpd/texp} ilow={swlow*cpd/texp} icont={swthr*cpd/tframe}
Il0 pd0 0 pwl(0 {icont}
+ {tex} {icont} {tex+0.5n} {iexp} {tex+texp} {iexp} {tex+texp+0.5n} {icont}
+ {tex+16*tslot} {icont} {tex+16*tslot+0.5n} {ilow} {tex+16*tslot+texp} {ilow} {tex+16*tslot+texp+0.5n} {icont})

* run controls: the time step and a dump of the memory's waveforms
* The 1 ns step of the mismatch bench moves the figures by up to 3 nA against 0.05 ns, so size with tmax=0.1n or less.
.param tmax=1n wave=0
Vtmax tmax_v 0 {tmax}
Rtmax tmax_v 0 1G
Vwave wave_v 0 {wave}
Rwave wave_v 0 1G

.control
set num_threads=1
op
let t = v(tmax_v)
set tmax = "$&t"

set pix = @m.xcol.xrow0.xm3.msky130_fd_pr__pfet_01v8[id]
set copy = @m.xcol.xcore.xvg.xc2.msky130_fd_pr__nfet_01v8[id]
set mem = @m.xcol.xcore.xmem.xm1.msky130_fd_pr__nfet_01v8[id]
set bias = @m.xcol.xcore.xmem.xjc.msky130_fd_pr__pfet_01v8[id]
set clamp = @m.xcol.xcore.xmem.xk4.msky130_fd_pr__nfet_01v8[id]
set rdn = @m.xcol.xcore.xout.xmrdn.msky130_fd_pr__nfet_01v8[id]
set rdp = @m.xcol.xcore.xout.xmrdp.msky130_fd_pr__pfet_01v8_lvt[id]
save v(vdd) v(xcol.xcore.m) v(xcol.xcore.xmem.vg) v(xcol.xcore.xmem.d) v(xcol.xcore.xmem.j) v(smp) v(smp_n)
+ $pix $copy $mem $bias $clamp $rdn $rdp v(tslot_v) v(tclk0_v) v(wave_v)
tran $tmax 0.58u 0 $tmax
let tslot = v(tslot_v)[0]
let tclk0 = v(tclk0_v)[0]
let t = tclk0 + (16+6)*tslot
set t6 = "$&t"
let t = tclk0 + (16+5.5)*tslot
set t55 = "$&t"
let t = tclk0 + (16+6)*tslot - 0.5n
set tbefore = "$&t"
let t = tclk0 + (16+6)*tslot + 5n
set tafter = "$&t"
let t = tclk0 + (16+7)*tslot - 0.5n
set t7 = "$&t"
let t = tclk0 + (16+13)*tslot
set t13 = "$&t"
let t = tclk0 + (16+15)*tslot
set t15 = "$&t"

* stage split as in the mismatch bench
meas tran pix_s find $pix at=$t6
meas tran pix_r avg $pix from=$t13 to=$t15
meas tran copy_s find $copy at=$t6
meas tran copy_r avg $copy from=$t13 to=$t15
meas tran bias_r avg $bias from=$t13 to=$t15
meas tran mem_r avg $mem from=$t13 to=$t15
meas tran clamp_r avg $clamp from=$t13 to=$t15
let copied = copy_s - copy_r
let read = abs(bias_r) + clamp_r - mem_r - copy_r
let pixel_na = (abs(pix_s) - abs(pix_r))*1e9
let sys_mem_na = (read - copied)*1e9
echo "pixel_diff_na = $&pixel_na"
echo "sys_mem_na = $&sys_mem_na"

* device currents before and after smp opens, and in the read
meas tran mem_b avg $mem from=$t55 to=$tbefore
meas tran bias_b avg $bias from=$t55 to=$tbefore
meas tran clamp_b avg $clamp from=$t55 to=$tbefore
meas tran copy_b avg $copy from=$t55 to=$tbefore
meas tran mem_a find $mem at=$tafter
meas tran mem_7 find $mem at=$t7
meas tran vg_b avg v(xcol.xcore.xmem.vg) from=$t55 to=$tbefore
meas tran vg_a find v(xcol.xcore.xmem.vg) at=$tafter
meas tran vg_r avg v(xcol.xcore.xmem.vg) from=$t13 to=$t15
meas tran vm_b avg v(xcol.xcore.m) from=$t55 to=$tbefore
meas tran vm_a find v(xcol.xcore.m) at=$tafter
meas tran vm_7 find v(xcol.xcore.m) at=$t7
meas tran vm_r avg v(xcol.xcore.m) from=$t13 to=$t15
let mem_b_na = mem_b*1e9
let dmem_open_na = (mem_a - mem_b)*1e9
let dmem_hold_na = (mem_7 - mem_a)*1e9
let dmem_read_na = (mem_r - mem_b)*1e9
let dbias_na = (abs(bias_r) - abs(bias_b))*1e9
let dclamp_na = (clamp_r - clamp_b)*1e9
let dvg_open_mv = (vg_a - vg_b)*1e3
let dvg_read_mv = (vg_r - vg_b)*1e3
echo "mem_sample_na = $&mem_b_na"

* current into the output mirror's read switches against the copied current, and the rest of m's balance in the sample
meas tran rdn_r avg $rdn from=$t13 to=$t15
meas tran rdp_r avg $rdp from=$t13 to=$t15
let out_err_na = (rdn_r + rdp_r - copied)*1e9
let rest_sample_na = (abs(bias_b) + clamp_b - mem_b - copy_b)*1e9
let rest_read_na = (abs(bias_r) + clamp_r - mem_r - copy_r - rdn_r - rdp_r)*1e9
echo "out_err_na = $&out_err_na"
echo "rest_sample_na = $&rest_sample_na"
echo "rest_read_na = $&rest_read_na"
echo "dmem_open_na = $&dmem_open_na"
echo "dmem_hold_na = $&dmem_hold_na"
echo "dmem_read_na = $&dmem_read_na"
echo "dbias_na = $&dbias_na"
echo "dclamp_na = $&dclamp_na"
echo "dvg_open_mv = $&dvg_open_mv"
echo "dvg_read_mv = $&dvg_read_mv"
echo "vm_sample_v = $&vm_b"
echo "vm_open_v = $&vm_a"
echo "vm_slot7_v = $&vm_7"
echo "vm_read_v = $&vm_r"

* waveforms on request
let w = v(wave_v)[0]
if w > 0
  wrdata cmem_wave.txt v(smp) v(smp_n) v(xcol.xcore.m) v(xcol.xcore.xmem.vg) $mem
end
.endc
.end
