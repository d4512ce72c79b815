* 3T pixel: nfet reset, pfet triode readout, pfet row switch
.subckt pixel col sel_n rst pd vrst vdd vss

* reset
* nfet, since no pfet passes vrst (vdd - 1.25 V) at ss_cold; minimum size keeps pd leakage and injection low
XM1 pd rst vrst vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* photodiode
* n-diffusion in p-well, 2 um x 2 um
XD1 vss pd sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8

* triode readout
* four 2.24 um by 0.4 um in series act as one 2.24 um by 1.6 um: W/L 1.4 for about 12 uA/V at Vsd 0.14 V, and 3.6 um2 of gate
* The pixel's share was the largest part of the CDS offset at ff, 1.62 V, -20 C (17.6 of 23.3 nA over 120 samples), so the
* stack has 1.8 times the gate of the first pixel's three devices (10.9 nA). pd then holds 32 fF instead of 20 fF.
* Short series devices keep the threshold of a 0.4 um device, where one long device loses triode margin at reset at ss_cold.
XM2A a2 pd vdd vdd sky130_fd_pr__pfet_01v8 w=2.24 l=0.4 ad=0.6496 as=0.6496 pd=5.06 ps=5.06
XM2B a3 pd a2 vdd sky130_fd_pr__pfet_01v8 w=2.24 l=0.4 ad=0.6496 as=0.6496 pd=5.06 ps=5.06
XM2C a4 pd a3 vdd sky130_fd_pr__pfet_01v8 w=2.24 l=0.4 ad=0.6496 as=0.6496 pd=5.06 ps=5.06
XM2D a pd a4 vdd sky130_fd_pr__pfet_01v8 w=2.24 l=0.4 ad=0.6496 as=0.6496 pd=5.06 ps=5.06

* row switch
* 2 um wide: about 3 kOhm at ss_cold, 15 mV at a saturated pixel's 5 uA
XM3 col sel_n a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pixel
