* outmirror window: r swing and decisions in slots 13 to 15 with the latch on r
* Slots of 15.625 ns. rd stays closed and the CDS current steps at slot 7, where rd would close.
* rrst is released in slots 13 to 15 and the strobe rises at slot 15.

* supply, bias and references
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
XMBD ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Iref iref 0 1u
Vrr vrrs 0 {vdd-0.55}
XRV vrrs vrr 0 sky130_fd_pr__res_high_po w=0.6 l=5
Vmid mid 0 {vdd-0.55}
XRI mid iout 0 sky130_fd_pr__res_high_po w=0.6 l=2

* CDS current: threshold, full scale, dark, 60 nA above and below, full scale, threshold
Im vdd m pwl(0 1u 129.375n 1.0u 131.375n 1.0u 379.375n 1.0u 381.375n 2.0u 629.375n 2.0u 
+ 631.375n 0.0u 879.375n 0.0u 881.375n 1.06u 1129.375n 1.06u 1131.375n 0.94u 1379.375n 0.94u 
+ 1381.375n 2.0u 1629.375n 2.0u 1631.375n 1.0u)
XCM m 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Vrd rd_in 0 {vdd}
XBD rd_in 0 0 vdd vdd rd sky130_fd_sc_hd__buf_1

* phases through kit buffers
Vrrst rrst_in 0 pwl(0 {vdd} 223.125n {vdd} 223.225n 0 270.000n 0 270.100n {vdd} 473.125n {vdd}
+ 473.225n 0 520.000n 0 520.100n {vdd} 723.125n {vdd} 723.225n 0 770.000n 0 770.100n {vdd}
+ 973.125n {vdd} 973.225n 0 1020.000n 0 1020.100n {vdd} 1223.125n {vdd} 1223.225n 0 1270.000n 0
+ 1270.100n {vdd} 1473.125n {vdd} 1473.225n 0 1520.000n 0 1520.100n {vdd} 1723.125n {vdd}
+ 1723.225n 0 1770.000n 0 1770.100n {vdd})
Vstb strobe_in 0 pwl(0 0 254.375n 0 254.475n {vdd} 270.000n {vdd} 270.100n 0 504.375n 0
+ 504.475n {vdd} 520.000n {vdd} 520.100n 0 754.375n 0 754.475n {vdd} 770.000n {vdd} 770.100n 0
+ 1004.375n 0 1004.475n {vdd} 1020.000n {vdd} 1020.100n 0 1254.375n 0 1254.475n {vdd}
+ 1270.000n {vdd} 1270.100n 0 1504.375n 0 1504.475n {vdd} 1520.000n {vdd} 1520.100n 0 1754.375n 0
+ 1754.475n {vdd} 1770.000n {vdd} 1770.100n 0)
XBR rrst_in 0 0 vdd vdd rrst sky130_fd_sc_hd__buf_2
XBS strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
XBQ q 0 0 vdd vdd qload sky130_fd_sc_hd__buf_1

XOUT m rd iref r iout ibias vdd 0 outmirror
XDUT r vrr rrst strobe q vdd 0 latch

.tran 0.1n 1785.625n
.save v(r) v(q) v(vrr) @m.xout.xmcc.msky130_fd_pr__pfet_01v8[id]

* r in slots 13 to 15 and q after the strobe, for each pixel
.meas tran rmin_warm min v(r) from=223.625n to=270.000n
.meas tran rmax_warm max v(r) from=223.625n to=270.000n
.meas tran q_warm find par('v(q)/vdd') at=272.000n
.meas tran rmin_full min v(r) from=473.625n to=520.000n
.meas tran rmax_full max v(r) from=473.625n to=520.000n
.meas tran q_full find par('v(q)/vdd') at=522.000n
.meas tran rmin_dark min v(r) from=723.625n to=770.000n
.meas tran rmax_dark max v(r) from=723.625n to=770.000n
.meas tran q_dark find par('v(q)/vdd') at=772.000n
.meas tran rmin_above min v(r) from=973.625n to=1020.000n
.meas tran rmax_above max v(r) from=973.625n to=1020.000n
.meas tran q_above find par('v(q)/vdd') at=1022.000n
.meas tran rmin_below min v(r) from=1223.625n to=1270.000n
.meas tran rmax_below max v(r) from=1223.625n to=1270.000n
.meas tran q_below find par('v(q)/vdd') at=1272.000n
.meas tran rmin_again min v(r) from=1473.625n to=1520.000n
.meas tran rmax_again max v(r) from=1473.625n to=1520.000n
.meas tran q_again find par('v(q)/vdd') at=1522.000n
.meas tran rmin_last min v(r) from=1723.625n to=1770.000n
.meas tran rmax_last max v(r) from=1723.625n to=1770.000n
.meas tran q_last find par('v(q)/vdd') at=1772.000n
* threshold copy averaged over slots 13 and 14, r near vrr
.meas tran thr_above avg @m.xout.xmcc.msky130_fd_pr__pfet_01v8[id] from=973.125n to=1004.375n
.meas tran thr_above_na param='thr_above*1e9'
.meas tran thr_below avg @m.xout.xmcc.msky130_fd_pr__pfet_01v8[id] from=1223.125n to=1254.375n
.meas tran thr_below_na param='thr_below*1e9'

* levels against vrr, and the decisions
.meas tran vrr_v find v(vrr) at=191.875n
.meas tran r_low_v param='min(rmin_full, rmin_again)'
.meas tran r_high_v param='rmax_dark'
.meas tran r_drop_v param='vrr_v-r_low_v'
.meas tran r_rise_v param='r_high_v-vrr_v'
.meas tran decide_ok param='(q_full > 0.9)*(q_dark < 0.1)*(q_above > 0.9)*(q_below < 0.1)*(q_again > 0.9)'

.end
