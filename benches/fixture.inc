* bench biases, test-output load and timing read-back

* bias voltages track vdd, each through its own source resistance
* they stop at 0 V on a supply ramp, as a real source does, because a negative vrst drives every held pixel below ground
Bvref vref_s 0 V = max(v(vdd) - 0.15, 0)
Rvref vref_s vref 1k
Bvrst vrst_s 0 V = max(v(vdd) - 1.25, 0)
Rvrst vrst_s vrst 1k
Bvrr vrr_s 0 V = max(v(vdd) - 0.55, 0)
Rvrr vrr_s vrr 1k

* bias current into the channel's bias diode
Ibias vdd ibias 1u
Ribias vdd ibias 1G

* test output held at the reset node's level through 1 kOhm, so the copy matches the r side; i(Viout) is its current
Biout iout_s 0 V = max(v(vdd) - 0.55, 0)
Riout iout_s iout_m 1k
Viout iout_m iout 0

* slot length and first edge, read back after a run
Vtslot tslot_v 0 {tslot}
Rtslot tslot_v 0 1G
Vtclk0 tclk0_v 0 {tclk0}
Rtclk0 tclk0_v 0 1G
