* model chain: iout against the CDS difference at a fixed sampled level, core and line load
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
Vdd vdd 0 {vdd}

* isample is the pixel's full-scale integrated current, set by the model bench from its pixel sweep
.param isample=5u d_start=0 d_step=0.5u iref_level=1u
.include $ROOT/benches/model/chain.inc

* cycle 0 primes; cycles 1 to 5 read differences of 0 to 2 uA, and x is read over the last two slots of the sample
.control
set num_threads=1
save i(Viout) v(x) v(tslot_v) v(tclk0_v)
tran 1n 1.6u 0 1n
let tslot = v(tslot_v)[0]
let tclk0 = v(tclk0_v)[0]
let cycle = 1
while cycle < 6
  let t4 = tclk0 + (16*cycle + 4)*tslot
  let t6 = tclk0 + (16*cycle + 6)*tslot
  let tw1 = tclk0 + (16*cycle + 13)*tslot
  let tw2 = tclk0 + (16*cycle + 15)*tslot
  meas tran iout_avg avg i(Viout) from=$&tw1 to=$&tw2
  meas tran x_avg avg v(x) from=$&t4 to=$&t6
  echo "chainpoint $&cycle $&iout_avg $&x_avg"
  let cycle = cycle + 1
end
.endc
.end
