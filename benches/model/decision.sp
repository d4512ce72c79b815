* model decision: q against a stair of CDS differences around the threshold copy, at two iref levels
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
Vdd vdd 0 {vdd}

* Each iref gets two passes of 11 steps after a priming cycle. center_a and center_b are the differences
* at which iout meets iref, set by the model bench from its chain run, and the stair runs from 10 steps
* below them to 11 above.
.param isample=5u d_step=10n iref_a=0.5u iref_b=1.5u center_a=0.5u center_b=1.5u
.param pass=0
.param iref_level={pass < 2 ? iref_a : iref_b}
.param d_start={(pass < 2 ? center_a : center_b) + (pass == 1 || pass == 3 ? 1 : -10)*d_step}
.include $ROOT/benches/model/chain.inc

.control
set num_threads=1
save i(Viout) v(q) v(xcore.r) v(tslot_v) v(tclk0_v)
* passes share one model load, with alterparam and reset between them
set pass = 0
while $pass < 4
  alterparam pass = $pass
  reset
  tran 1n 3.1u 0 1n
  let tslot = v(tslot_v)[0]
  let tclk0 = v(tclk0_v)[0]
  let cycle = 1
  while cycle < 12
    let tw1 = tclk0 + (16*cycle + 13)*tslot
    let tr = tw1 + 1n
    let tw2 = tclk0 + (16*cycle + 15)*tslot
    let tq = tclk0 + (16*cycle + 15.8)*tslot
    * iout over slots 13 to 15, r over its integration window, q 0.8 slot after the strobe
    meas tran iout_avg avg i(Viout) from=$&tw1 to=$&tw2
    meas tran r_start find v(xcore.r) at=$&tr
    meas tran r_end find v(xcore.r) at=$&tw2
    meas tran q_level find v(q) at=$&tq
    echo "stairpoint $pass $&cycle $&iout_avg $&q_level $&r_start $&r_end"
    let cycle = cycle + 1
  end
  let next = $pass + 1
  set pass = "$&next"
end
.endc
.end
