* latch block: decisions at +/-2 mV and strobe-to-q delay
.param vin=2m cr=40f tint=30n
.param iin={vin*cr/tint}

* supply and reference
Vdd vdd 0 {vdd}
Vrr vrrs 0 {vdd-0.55}
XRV vrrs vrr 0 sky130_fd_pr__res_high_po w=0.6 l=5

* r carries the replica's load, which stands for what outmirror hangs on r
XDNR1 r 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDNR2 r 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDPS1 r vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPS2 r vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPC r vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The replica's trim (23 um) stands for the route and for what r's devices carry when they conduct.
* Less the route, that is 10.6 um at 0.5 um, and the route goes on as a capacitor of its own.
XDTRIM r vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10.6 l=0.5 ad=3.07 as=3.07 pd=21.78 ps=21.78
* r's route from the output mirror to the latch in the drawn core (extracted), which rp does not have
Cwire_r r 0 6.3f

* net current into r over slots 13 and 14: dark to set q, then bright (r falls by vin), then dark
Iin 0 r pwl(0 0 58n 0 58.2n {iin} 88n {iin} 88.2n 0 308n 0 308.2n {-iin} 338n {-iin} 338.2n 0 558n 0 558.2n {iin} 588n {iin} 588.2n 0)

* phase edges through kit buffers, one pixel every 250 ns
Vrrst rrst_in 0 pwl(0 0 10n 0 10.1n {vdd} 56.9n {vdd} 57n 0 260n 0 260.1n {vdd} 306.9n {vdd} 307n 0 510n 0 510.1n {vdd} 556.9n {vdd} 557n 0)
Vstb strobe_in 0 pwl(0 0 88.1n 0 88.2n {vdd} 103.8n {vdd} 103.9n 0 338.1n 0 338.2n {vdd} 353.8n {vdd} 353.9n 0 588.1n 0 588.2n {vdd} 603.8n {vdd} 603.9n 0)
XBR rrst_in 0 0 vdd vdd rrst sky130_fd_sc_hd__buf_2
XBS strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
XBQ q 0 0 vdd vdd qload sky130_fd_sc_hd__buf_1

XDUT r vrr rrst strobe q vdd 0 latch

.tran 0.05n 750n
.save v(r) v(xdut.rp) v(strobe) v(q)

.meas tran vin_bright_mv find par('(v(xdut.rp)-v(r))*1e3') at=338n
.meas tran vin_dark_mv find par('(v(xdut.rp)-v(r))*1e3') at=588n
.meas tran q_bright find par('v(q)/vdd') at=490n
.meas tran q_dark find par('v(q)/vdd') at=740n
.meas tran t_strobe_b when v(strobe)=par('vdd/2') rise=2
.meas tran t_q_b when v(q)=par('vdd/2') rise=1 td=300n
.meas tran t_strobe_d when v(strobe)=par('vdd/2') rise=3
.meas tran t_q_d when v(q)=par('vdd/2') fall=1 td=550n
.meas tran delay_bright_ns param='(t_q_b-t_strobe_b)*1e9'
.meas tran delay_dark_ns param='(t_q_d-t_strobe_d)*1e9'

.end
