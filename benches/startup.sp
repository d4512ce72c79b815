* startup: supply ramp of 10 us, virtual-ground input against vref 2 us later
Vdd vdd 0 pwl(0 0 10u {vdd})

.include $ROOT/spice/column.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/onerow.inc

* the sequencer's edges start when the ramp ends, then one dark row is read
* the edges start 54.7 ns after the ramp, so that 12 us falls in the middle of slot 12, away from a switch edge
.param pixel_rate=4e6 tslot={1/(16*pixel_rate)} tclk0=10.0547u
.func tshift(k) {0}
Iref iref 0 1u
Rirefp iref 0 1G
Il0 pd0 0 0

.control
set num_threads=1
save v(xcol.x) v(vref) v(vdd)
tran 10n 12u 0 10n
meas tran vx find v(xcol.x) at=12u
meas tran vr find v(vref) at=12u
let vx_err_mv = abs(vx - vr)*1e3
echo "vx_err_mv = $&vx_err_mv"
.endc
.end
