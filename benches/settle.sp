* settle: dark, full scale, dark at speed, against the same light history with the clock held at the sample and the strobe
Vdd vdd 0 {vdd}
.include $ROOT/spice/column.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/onerow.inc

.param pixel_rate=4e6 tslot={1/(16*pixel_rate)} tclk0=80n thold=2u hold=0
* pd holds about 32 fF with the readout stack's gates, and the light sources are set from it
.param cpd=32f texp={1.6*tslot} tframe=10u swing=0.16
.param iexp={swing*cpd/texp} icont={swing*cpd/tframe}
Iref iref 0 1u
Rirefp iref 0 1G

* edge k presents slot k mod 16 of cycle k/16; the holds sit in the quarter slot before edges 38, 48, 54 and 64
.param e38={tclk0+38*tslot-tslot/4} e48={tclk0+48*tslot-tslot/4+thold}
.param e54={tclk0+54*tslot-tslot/4+2*thold} e64={tclk0+64*tslot-tslot/4+3*thold}
* hold length, read back for the held pass's own edge times
Vthold thold_v 0 {thold}
Rthold thold_v 0 1G
.func held(t0) {min(max(time-t0,0),thold)}
.func inside(t0) {(time>t0)*(time<t0+thold)}

* held pass: every recorded edge from index 38 (slot 6 of cycle 2) on waits thold, and again from 48, 54 and 64
.func tshift(k) {hold*thold*((k>=38) + (k>=48) + (k>=54) + (k>=64))}

* phase time: real time less the time spent holding
Btau tau 0 V = time - {hold}*(held({e38}) + held({e48}) + held({e54}) + held({e64}))
Bholding holding 0 V = {hold}*(inside({e38}) + inside({e48}) + inside({e54}) + inside({e64}))

* light in phase time: exposure in slots 15 and 0 before cycle 2, a 40-row frame's photocurrent until cycle 2's reset ends, none while holding
.func step(x) {0.5*(1 + tanh(x/0.2n))}
.param texp0={tclk0+31.2*tslot} toff={tclk0+40*tslot}
.ic v(pd0)={vdd-1.25}
Bl pd0 0 I = (1 - v(holding))*({iexp}*(step(v(tau)-{texp0}) - step(v(tau)-{texp0}-{texp})) + {icont}*(step(v(tau)-{texp0}) - step(v(tau)-{toff})))

.control
set num_threads=1

* The output is read as an average over the window (slots 13 to 15), because i(Viout) alternates
* by a few nA from one step to the next. pd is read at the end of each sample and over each
* window, so that the held pass's final value can be corrected for what pd lost to leakage
* and light while it was held. The pixel's current would not do, since it carries x's settling.
save v(tslot_v) v(tclk0_v) v(thold_v) i(Viout) v(holding) v(pd0)

* at speed
tran 1n 1.09u 0 1n
wrdata settle_wave.txt i(Viout) v(pd0) v(tslot_v) v(tclk0_v)
let ts = v(tslot_v)[0]
let t0 = v(tclk0_v)[0]
let th = v(thold_v)[0]

* times as variables, because the held pass opens a plot of its own
let t = t0 + 38*ts
set ts2 = "$&t"
let t = t0 + 45*ts
set tw2 = "$&t"
let t = t0 + 48*ts
set te2 = "$&t"
let t = t0 + 54*ts
set ts3 = "$&t"
let t = t0 + 61*ts
set tw3 = "$&t"
let t = t0 + 64*ts
set te3 = "$&t"
meas tran iout2 avg i(Viout) from=$tw2 to=$te2
meas tran iout3 avg i(Viout) from=$tw3 to=$te3
meas tran pds2 find v(pd0) at=$ts2
meas tran pdr2 avg v(pd0) from=$tw2 to=$te2
meas tran pds3 find v(pd0) at=$ts3
meas tran pdr3 avg v(pd0) from=$tw3 to=$te3

* In the held pass edge 38 comes one hold late and edge 54 three. Each final value is the
* last 100 ns of the hold before edge 48 (two holds late) or edge 64 (four).
let t = t0 + 38*ts + th
set hs2 = "$&t"
let t = t0 + 48*ts - ts/4 + 2*th - 101n
set hw2 = "$&t"
let t = t0 + 48*ts - ts/4 + 2*th - 1n
set he2 = "$&t"
let t = t0 + 54*ts + 3*th
set hs3 = "$&t"
let t = t0 + 64*ts - ts/4 + 4*th - 101n
set hw3 = "$&t"
let t = t0 + 64*ts - ts/4 + 4*th - 1n
set he3 = "$&t"

* same light history, held
alterparam hold = 1
reset
save i(Viout) v(pd0)
tran 1n 9.09u 0 1n
meas tran final2 avg i(Viout) from=$hw2 to=$he2
meas tran final3 avg i(Viout) from=$hw3 to=$he3
meas tran hpds2 find v(pd0) at=$hs2
meas tran hpdr2 avg v(pd0) from=$hw2 to=$he2
meas tran hpds3 find v(pd0) at=$hs3
meas tran hpdr3 avg v(pd0) from=$hw3 to=$he3

* final values moved by pd's own swing difference between the passes, at the held full-scale gain
let gain = final2/(hpdr2 - hpds2)
let drift2 = gain*((hpdr2 - hpds2) - (tran1.pdr2 - tran1.pds2))
let drift3 = gain*((hpdr3 - hpds3) - (tran1.pdr3 - tran1.pds3))
let err2 = abs(tran1.iout2 - (final2 - drift2))*1e9
let err3 = abs(tran1.iout3 - (final3 - drift3))*1e9
let err = err2
if err3 gt err2
  let err = err3
end
let drift2_na = drift2*1e9
let drift3_na = drift3*1e9
echo "pixel_drift_full_na = $&drift2_na"
echo "pixel_drift_dark_na = $&drift3_na"
echo "err_full_na = $&err2"
echo "err_dark_na = $&err3"
echo "err_na = $&err"
.endc
.end
