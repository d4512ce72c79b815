* leakage of the short devices that are off on held and integrating nodes
.param ivg=5.7u iod=1.5u vm=0.95 dvr=20m
.options reltol=1e-6 abstol=1e-16 vntol=1e-9

* supply and working levels
* Every device is a copy at its drawn size, its held terminal on a level of its own through a 0 V
* sense source, so each current is that one device's leakage into the held node.
Vdd vdd 0 {vdd}
Vrr vrr 0 {vdd-0.55}
Vr rlev 0 {vdd-0.55-dvr}
Vist istand 0 {vdd-0.55}
Vm m 0 {vm}
Vrst vrst 0 {vdd-1.25}
Vpd pdlev 0 {vdd-1.25-0.08}
Vcol col 0 {vdd-0.15}

* storage gate level, the memory transistor at its read current
Ivg vdd vg {ivg}
XM1 vg vg 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* od level, the two diode units with their cascodes and degeneration at threshold
Iod vdd od {iod}
XMD1 ad od sd 0 sky130_fd_pr__nfet_01v8 w=1.4 l=2 ad=0.41 as=0.41 pd=3.38 ps=3.38
XMD2 ad od sd 0 sky130_fd_pr__nfet_01v8 w=1.4 l=2 ad=0.41 as=0.41 pd=3.38 ps=3.38
XKD1 od od ad 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKD2 od od ad 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRD1 sd rdm 0 sky130_fd_pr__res_high_po w=0.6 l=145
XRD2 rdm 0 0 sky130_fd_pr__res_high_po w=0.6 l=145

* storage gate: sample switch off, dummy on
Vs_xs1 vg vg_xs1 0
XS1 vg_xs1 0 m 0 sky130_fd_pr__nfet_01v8 w=0.94 l=0.15 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
Vs_xd1 vg vg_xd1 0
XD1 vg_xd1 vdd vg_xd1 0 sky130_fd_pr__nfet_01v8 w=0.45 l=0.17 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

* od: read switch on with both ends at od, iout steering switch off
Vs_xmrdn od od_xmrdn 0
XMRDN od_xmrdn vdd od_xmrdn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vs_xmrdp od od_xmrdp 0
XMRDP od_xmrdp 0 od_xmrdp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vs_xmsio od od_xmsio 0
XMSIO istand vdd od_xmsio vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* r, 20 mV below vrr: reset switch off, low clamp
Vs_xmsr rlev r_xmsr 0
XMSR vrr vdd r_xmsr vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Vs_xmcl4 rlev r_xmcl4 0
XMCL1 vdd vrr cl1 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCL2 cl1 vrr cl2 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCL3 cl2 vrr cl3 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCL4 cl3 vrr r_xmcl4 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* rp at vrr: reset switch, low clamp and the replica load, all off
Vs_xmsp vrr rp_xmsp 0
XMSP vrr vdd rp_xmsp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Vs_xmcp4 vrr rp_xmcp4 0
XMCP1 vdd vrr cp1 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCP2 cp1 vrr cp2 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCP3 cp2 vrr cp3 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCP4 cp3 vrr rp_xmcp4 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
Vs_xdnr vrr rp_xdnr 0
XDNR1 rp_xdnr 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDNR2 rp_xdnr 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Vs_xdps vrr rp_xdps 0
XDPS1 rp_xdps vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPS2 rp_xdps vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vs_xdpc vrr rp_xdpc 0
XDPC rp_xdpc vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vs_xdtrim vrr rp_xdtrim 0
XDTRIM rp_xdtrim vdd vdd vdd sky130_fd_pr__pfet_01v8 w=23 l=0.5 ad=6.67 as=6.67 pd=46.58 ps=46.58

* pd at threshold light: pixel reset off, and the photodiode's own junction for scale
Vs_xm1 pdlev pd_xm1 0
XPM1 pd_xm1 0 vrst 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vs_xpd pdlev pd_xpd 0
XPD 0 pd_xpd sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8

* column line: a deselected row switch, its readout at vdd
Vs_xm3 col col_xm3 0
XM3 col_xm3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.tran 1n 40n
.save i(Vs_xs1) i(Vs_xd1) i(Vs_xmrdn) i(Vs_xmrdp) i(Vs_xmsio) i(Vs_xmsr) i(Vs_xmcl4) i(Vs_xmsp)
+ i(Vs_xmcp4) i(Vs_xdnr) i(Vs_xdps) i(Vs_xdpc) i(Vs_xdtrim) i(Vs_xm1) i(Vs_xpd) i(Vs_xm3) v(vg) v(od)

* levels in V, leakage into each held node in pA
.meas tran vg_v find v(vg) at=35n
.meas tran od_v find v(od) at=35n
.meas tran xs1_pa find par('-i(Vs_xs1)*1e12') at=35n
.meas tran xd1_pa find par('-i(Vs_xd1)*1e12') at=35n
.meas tran xmrdn_pa find par('-i(Vs_xmrdn)*1e12') at=35n
.meas tran xmrdp_pa find par('-i(Vs_xmrdp)*1e12') at=35n
.meas tran xmsio_pa find par('-i(Vs_xmsio)*1e12') at=35n
.meas tran xmsr_pa find par('-i(Vs_xmsr)*1e12') at=35n
.meas tran xmcl4_pa find par('-i(Vs_xmcl4)*1e12') at=35n
.meas tran xmsp_pa find par('-i(Vs_xmsp)*1e12') at=35n
.meas tran xmcp4_pa find par('-i(Vs_xmcp4)*1e12') at=35n
.meas tran xdnr_pa find par('-i(Vs_xdnr)*1e12') at=35n
.meas tran xdps_pa find par('-i(Vs_xdps)*1e12') at=35n
.meas tran xdpc_pa find par('-i(Vs_xdpc)*1e12') at=35n
.meas tran xdtrim_pa find par('-i(Vs_xdtrim)*1e12') at=35n
.meas tran pixel_xm1_pa find par('-i(Vs_xm1)*1e12') at=35n
.meas tran photodiode_pa find par('-i(Vs_xpd)*1e12') at=35n
.meas tran rowsw_xm3_pa find par('-i(Vs_xm3)*1e12') at=35n

.end
