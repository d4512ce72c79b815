* settle: dark, full scale, dark at speed, against the same light history with the clock held at the sample and the strobe
Vdd vdd 0 {vdd}
.include $ROOT/spice/core.spice
.include $ROOT/spice/column.spice
.include $ROOT/benches/seqdrive1.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/onerow.inc

.param pixel_rate=4e6 tslot={1/(16*pixel_rate)} tclk0=80n thold=2u hold=0
.param cpd=10f texp=90n tframe=10u swing=0.16
.param iexp={swing*cpd/texp} icont={swing*cpd/tframe}
Iref iref 0 1u
Rirefp iref 0 1G

* edge k presents slot k mod 16 of cycle k/16; holds delay the edges that open slots 6 and 15 of cycles 2 and 3
.param e38={tclk0+38*tslot-tslot/4} e47={tclk0+47*tslot-tslot/4+thold}
.param e54={tclk0+54*tslot-tslot/4+2*thold} e63={tclk0+63*tslot-tslot/4+3*thold}
.func held(t0) {min(max(time-t0,0),thold)}
.func inside(t0) {(time>t0)*(time<t0+thold)}

* phase time: real time less the time spent holding
Btau tau 0 V = time - {hold}*(held({e38}) + held({e47}) + held({e54}) + held({e63}))
Bholding holding 0 V = {hold}*(inside({e38}) + inside({e47}) + inside({e54}) + inside({e63}))

* clock in phase time, with 0.3 ns edges, through 50 Ohm
Bclk clk_s 0 V = {vdd}*0.5*(1 + tanh(20*sin(2*pi*(v(tau)-{tclk0})/{tslot})))
Rclk clk_s clk 50
Vrstn rstn_s 0 pwl(0 0 {tclk0-tslot/4} 0 {tclk0-tslot/4+0.5n} {vdd})
Rrstn rstn_s rstn 50

* light in phase time: exposure before cycle 2, a 40-row frame's photocurrent until cycle 2's reset ends, none while holding
.func step(x) {0.5*(1 + tanh(x/0.2n))}
.param texp0={tclk0+25.5*tslot} toff={tclk0+41*tslot}
Bl pd0 0 I = (1 - v(holding))*({iexp}*(step(v(tau)-{texp0}) - step(v(tau)-{texp0}-{texp})) + {icont}*(step(v(tau)-{texp0}) - step(v(tau)-{toff})))

.control
set num_threads=1
save v(tslot_v) v(tclk0_v) i(Viout) v(holding)

* at speed
tran 0.1n 1.09u
let ts = v(tslot_v)[0]
let t0 = v(tclk0_v)[0]
let ts2 = t0 + (32+14)*ts
let ts3 = t0 + (48+14)*ts
meas tran iout2 find i(Viout) at=$&ts2
meas tran iout3 find i(Viout) at=$&ts3

* same light history, held
alterparam hold = 1
reset
tran 0.1n 9.09u
let tf2 = t0 + 47*ts - ts/4 + 2*2e-6 - 1n
let tf3 = t0 + 63*ts - ts/4 + 4*2e-6 - 1n
meas tran final2 find i(Viout) at=$&tf2
meas tran final3 find i(Viout) at=$&tf3
let err2 = abs(tran1.iout2 - final2)*1e9
let err3 = abs(tran1.iout3 - final3)*1e9
let err = err2
if err3 > err2
  let err = err3
end
echo "err_full_na = $&err2"
echo "err_dark_na = $&err3"
echo "err_na = $&err"
.endc
.end
