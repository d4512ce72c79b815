* startup: supply ramp of 10 us, virtual-ground input against vref 2 us later, and the first read after the power-up wait
Vdd vdd 0 pwl(0 0 10u {vdd})

.include $ROOT/spice/column.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/onerow.inc

* The sequencer is held in reset for the datasheet's power-up wait of 6 us after the ramp, with the
* memory sampling, so the bias line filters settle at their working levels. Then row 0 is read over
* and over at threshold-level light.
.param pixel_rate=4e6 tslot={1/(16*pixel_rate)} tclk0=16.0547u
.func tshift(k) {0}
Iref iref 0 1u
Rirefp iref 0 1G

* exposure in slots 15 and 0 of every cycle, as in mc
.param cpd=32f texp={1.6*tslot} swthr=0.08
.param tex={tclk0+15.2*tslot}
Il0 pd0 0 pulse(0 {swthr*cpd/texp} {tex} 0.5n 0.5n {texp-0.5n} {16*tslot})

.control
set num_threads=1
set pix = @m.xcol.xrow0.xm3.msky130_fd_pr__pfet_01v8[id]
save v(xcol.x) v(vref) v(vdd) i(Viout) $pix v(tslot_v) v(tclk0_v)
tran 2n 18.35u 0 2n
meas tran vx find v(xcol.x) at=12u
meas tran vr find v(vref) at=12u
let vx_err_mv = abs(vx - vr)*1e3
echo "vx_err_mv = $&vx_err_mv"

* Cycle 0 primes the pixel, which starts from ground, cycle 1 is the first read and cycle 8 stands for
* the settled channel. Each read is taken against the pixel's own difference, because the first
* exposure integrates from a slightly different level.
let ts = v(tslot_v)[0]
let t0 = v(tclk0_v)[0]
let err = vector(2)
let cycle = vector(2)
let cycle[0] = 1
let cycle[1] = 8
foreach k 0 1
  let t = t0 + (16*cycle[$k] + 6)*ts
  set ts6 = "$&t"
  let t = t0 + (16*cycle[$k] + 13)*ts
  set tw1 = "$&t"
  let t = t0 + (16*cycle[$k] + 15)*ts
  set tw2 = "$&t"
  meas tran read avg i(Viout) from=$tw1 to=$tw2
  meas tran pix_s find $pix at=$ts6
  meas tran pix_r avg $pix from=$tw1 to=$tw2
  let err[$k] = read - (abs(pix_s) - abs(pix_r))
end
let first_err_na = err[0]*1e9
let first_read_err_na = (err[0] - err[1])*1e9
echo "first_err_na = $&first_err_na"
echo "first_read_err_na = $&first_read_err_na"
.endc
.end
