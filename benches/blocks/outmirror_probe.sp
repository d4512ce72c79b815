* device probe for clamp and cascode sizing
Vdd vdd 0 {vdd}
Vrr vrr 0 {vdd-0.55}
* lvt nfet with source at vrr
Vgn gn 0 1.5
XN1 vdd gn vrr 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 vdd gn2 vrr 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vgn2 gn2 gn 0
* lvt pfet with source at vrr
Vgp gp 0 0.7
XP1 0 gp vrr vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* degenerated nfet unit leg: gate sweep
Vgd gd 0 0.8
Vdd2 dd 0 0.6
XD dd gd sd 0 sky130_fd_pr__nfet_01v8 w=2.8 l=4 ad=0.81 as=0.81 pd=6.18 ps=6.18
XRD sd rdm 0 sky130_fd_pr__res_high_po w=0.6 l=145
XRD2 rdm 0 0 sky130_fd_pr__res_high_po w=0.6 l=145
.control
set num_threads=1
dc Vgn 0.8 2.0 0.005
let in = -i(Vdd)
meas dc vgn_1n when i(Vgn2)=-1e-9
let ilvt = -i(vdd) - 0
meas dc vcn_1n_lvt find v(gn) when ilvt=1e-9
meas dc vcn_10n_lvt find v(gn) when ilvt=1e-8
meas dc vcn_100n_lvt find v(gn) when ilvt=1e-7
meas dc vcn_2u_lvt find v(gn) when ilvt=2e-6
dc Vgp 0 1.2 0.005
let ip = -i(Vrr)
meas dc vcp_1n_lvt find v(gp) when ip=1e-9 fall=1
meas dc vcp_10n_lvt find v(gp) when ip=1e-8 fall=1
meas dc vcp_2u_lvt find v(gp) when ip=2e-6 fall=1
dc Vgd 0.4 1.4 0.005
let id = -i(Vdd2)
meas dc vg_05u find v(gd) when id=0.5e-6
meas dc vg_15u find v(gd) when id=1.5e-6
meas dc vg_25u find v(gd) when id=2.5e-6
meas dc vs_25u find v(sd) when id=2.5e-6
.endc
.end
