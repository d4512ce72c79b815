* settle: dark, full scale, dark at speed, against the same light history with the clock held at the sample and the strobe
Vdd vdd 0 {vdd}
.include $ROOT/spice/core.spice
.include $ROOT/spice/column.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/onerow.inc

.param pixel_rate=4e6 tslot={1/(16*pixel_rate)} tclk0=80n thold=2u hold=0
.param cpd=10f texp={1.6*tslot} tframe=10u swing=0.16
.param iexp={swing*cpd/texp} icont={swing*cpd/tframe}
Iref iref 0 1u
Rirefp iref 0 1G

* edge k presents slot k mod 16 of cycle k/16; the holds sit in the quarter slot before edges 38, 47, 54 and 63
.param e38={tclk0+38*tslot-tslot/4} e47={tclk0+47*tslot-tslot/4+thold}
.param e54={tclk0+54*tslot-tslot/4+2*thold} e63={tclk0+63*tslot-tslot/4+3*thold}
* ends of the holds at the strobe, read back after the held pass
Vfinal2 final2_v 0 {e47+thold-1n}
Rfinal2 final2_v 0 1G
Vfinal3 final3_v 0 {e63+thold-1n}
Rfinal3 final3_v 0 1G
.func held(t0) {min(max(time-t0,0),thold)}
.func inside(t0) {(time>t0)*(time<t0+thold)}

* held pass: every recorded edge from index 38 (slot 6 of cycle 2) on waits thold, and again from 47, 54 and 63
.func tshift(k) {hold*thold*((k>=38) + (k>=47) + (k>=54) + (k>=63))}

* phase time: real time less the time spent holding
Btau tau 0 V = time - {hold}*(held({e38}) + held({e47}) + held({e54}) + held({e63}))
Bholding holding 0 V = {hold}*(inside({e38}) + inside({e47}) + inside({e54}) + inside({e63}))

* light in phase time: exposure in slots 15 and 0 before cycle 2, a 40-row frame's photocurrent until cycle 2's reset ends, none while holding
.func step(x) {0.5*(1 + tanh(x/0.2n))}
.param texp0={tclk0+31.2*tslot} toff={tclk0+41*tslot}
.ic v(pd0)={vdd-1.25}
Bl pd0 0 I = (1 - v(holding))*({iexp}*(step(v(tau)-{texp0}) - step(v(tau)-{texp0}-{texp})) + {icont}*(step(v(tau)-{texp0}) - step(v(tau)-{toff})))

.control
set num_threads=1
save v(tslot_v) v(tclk0_v) v(final2_v) v(final3_v) i(Viout) v(holding)

* at speed
tran 1n 1.09u 0 1n
let ts = v(tslot_v)[0]
let t0 = v(tclk0_v)[0]

* times as variables, because the held pass opens a plot of its own
let t = t0 + (32+14)*ts
set tstrobe2 = "$&t"
let t = t0 + (48+14)*ts
set tstrobe3 = "$&t"
let t = v(final2_v)[0]
set tfinal2 = "$&t"
let t = v(final3_v)[0]
set tfinal3 = "$&t"
meas tran iout2 find i(Viout) at=$tstrobe2
meas tran iout3 find i(Viout) at=$tstrobe3

* same light history, held
alterparam hold = 1
reset
save i(Viout)
tran 1n 9.09u 0 1n
meas tran final2 find i(Viout) at=$tfinal2
meas tran final3 find i(Viout) at=$tfinal3
let err2 = abs(tran1.iout2 - final2)*1e9
let err3 = abs(tran1.iout3 - final3)*1e9
let err = err2
if err3 gt err2
  let err = err3
end
echo "err_full_na = $&err2"
echo "err_dark_na = $&err3"
echo "err_na = $&err"
.endc
.end
