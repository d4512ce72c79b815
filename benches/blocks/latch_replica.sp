* latch replica: capacitance of r with outmirror on it against the replica node rp
.param itest=100n tpulse=15n

* supply, bias and references
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
XMBD ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Iref iref 0 1u
Vrr vrrs 0 {vdd-0.55}
XRV vrrs vrr 0 sky130_fd_pr__res_high_po w=0.6 l=5
Vmid mid 0 {vdd-0.55}
XRI mid iout 0 sky130_fd_pr__res_high_po w=0.6 l=2

* CDS current at the threshold, read switch closed
Im vdd m 1u
XCM m 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Vrd rd_in 0 {vdd}
XBD rd_in 0 0 vdd vdd rd sky130_fd_sc_hd__buf_1

* rrst released twice, strobe held low
Vrrst rrst_in 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 130n 0 130.1n {vdd} 300n {vdd} 300.1n 0 330n 0 330.1n {vdd})
XBR rrst_in 0 0 vdd vdd rrst sky130_fd_sc_hd__buf_2
Vstb strobe 0 0

* equal test charges into r and rp, positive after the first release and negative after the second
* The difference of the two swings removes whatever net current outmirror leaves on r.
Ir 0 r pwl(0 0 101n 0 101.1n {itest} {101n+tpulse} {itest} {101.1n+tpulse} 0 301n 0 301.1n {-itest} {301n+tpulse} {-itest} {301.1n+tpulse} 0)
Irp 0 xdut.rp pwl(0 0 101n 0 101.1n {itest} {101n+tpulse} {itest} {101.1n+tpulse} 0 301n 0 301.1n {-itest} {301n+tpulse} {-itest} {301.1n+tpulse} 0)

* r's route from the output mirror to the latch, which rp does not have (core, extracted)
Cwire_r r 0 6.3f

XOUT m rd iref r iout ibias vdd 0 outmirror
XDUT r vrr rrst strobe q vdd 0 latch

.tran 0.1n 400n
.save v(r) v(xdut.rp)

.meas tran r_up find v(r) at=120n
.meas tran r_at find v(r) at=100.8n
.meas tran r_dn find v(r) at=320n
.meas tran r_dt find v(r) at=300.8n
.meas tran rp_up find v(xdut.rp) at=120n
.meas tran rp_at find v(xdut.rp) at=100.8n
.meas tran rp_dn find v(xdut.rp) at=320n
.meas tran rp_dt find v(xdut.rp) at=300.8n
.meas tran cr_ff param='2*itest*tpulse/((r_up-r_at)-(r_dn-r_dt))*1e15'
.meas tran crp_ff param='2*itest*tpulse/((rp_up-rp_at)-(rp_dn-rp_dt))*1e15'
.meas tran cdiff_ff param='cr_ff-crp_ff'
.meas tran drift_r_mv param='((r_up-r_at)+(r_dn-r_dt))*500'

.end
