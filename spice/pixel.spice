* 3T pixel: nfet reset, pfet triode readout, pfet row switch
.subckt pixel col sel_n rst pd vrst vdd vss

* reset
* nfet, since no pfet passes vrst (vdd - 1.25 V) at ss_cold; minimum size keeps pd leakage and injection low
XM1 pd rst vrst vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* photodiode
* n-diffusion in p-well, 2 um x 2 um; with M2's gate about 10 fF on pd
XD1 vss pd sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8

* triode readout
* W/L 1.4 gives about 12 uA/V at Vsd 0.14 V; 0.5 um2 of gate keeps sigma(Vt) near 8 mV, and L 0.6 still leaves the triode window at ss_cold
XM2 a pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* row switch
* 2 um wide: about 3 kOhm at ss_cold, 15 mV at a saturated pixel's 5 uA
XM3 col sel_n a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pixel
