* class A cascoded nfet current memory with fixed pfet bias source
.subckt cmem m smp smp_n ibias vdd vss

* pfet bias line, 1 uA
* XB2 is one unit of J, so the bias line, J, the clamp replica and the vcn feed all take 1 uA a unit
XB1 pbd ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2 pbd pbd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* J's gate line filter
* The diodes' noise reached J amplified ten times, and CDS cancels it only below about 1.5 MHz.
* 1 us puts the corner at 160 kHz, and the line still settles within the start-up time.
XRJ pbd pb vss sky130_fd_pr__res_high_po w=0.6 l=906 $ 500 kOhm
XCJ pb vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, bottom plate on vdd

* cascode biases
* XB5 sets J's drain about 0.1 V above its saturation voltage at ss_cold, which leaves JC the rest up to m's full-scale read level
* XB8 gives M1 about 0.15 V of drain voltage over saturation, so the read level barely moves it
XB5 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98
XB6 vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vcp's bypass: the noise of XB5 and XB6 reached J through its 16 um cascode, near 4 MHz where CDS doubles it
XB9 vdd vcp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=7 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ with XB10, 126 um2 of gate, about 1 pF, a 1.5 MHz pole with XB5
XB10 vdd vcp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=7 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ two halves, so that every part of the diffusion stays near a tap
XB7 vcn pbd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB8 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias source J
* 10 units, 10 uA: the memory keeps 2 uA or more above a full-scale pixel at ff_cold
* W/L 2.7 keeps the saturation voltage low for the cascode's headroom
XJ1 j pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XJ2 j pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XJ3 j pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XJ4 j pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XJ5 j pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XJ6 j pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XJ7 j pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XJ8 j pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XJ9 j pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XJ10 j pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode: m moves from 0.65 V in the sample to 0.95 V at threshold and 1.25 V at full scale in the read, and J must not follow
* Its drain is on m, whose capacitance sets the read's time constant, so it is only as wide as the headroom needs:
* at 16 um J loses 3.5 nA between m at 0.65 V and 1.25 V at ss_cold, against 2 nA at 32 um. 1 um long for gain.
XJC m vcp j vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* memory transistor and cascode
* gm about 86 uS at 5.7 uA (tt), so 0.4 pF settles in about 5 ns; the 2 um cascode holds M1's drain as m moves
XM1 d vg vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC m vcn d vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* storage
* 20 um x 20 um, 0.8 pF: sqrt(kT/C) of 72 uV, 6.2 nA through the memory gm
XCS vg vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* sample switch and dummy
* smp_n rises about 40 ps before smp falls, so the dummy draws its charge from vg and m together while the switch is still on.
* The dummy is therefore more than half the switch. Its width sets the overlap charge and its length the channel charge,
* and the two together balance the switch at 1.62 V and at 1.98 V.
XS1 vg smp m vss sky130_fd_pr__nfet_01v8 w=0.94 l=0.15 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 $ near minimum: charge mismatch grows with area at this size
XD1 vg smp_n vg vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.17 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ balances the switch within 3 nA at the seven corners

* overrange clamp
* the wide lvt diode sets the clamp level near 0.3 V, under m's working range, so a saturated pixel cannot drag m and the storage gate to ground
* the clamp device is a quarter of its replica, which keeps its leakage at m's lowest working level near 1 nA
XK1 kg pbd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XK2 kg kg ks vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XK3 ks ks vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=41.16 ps=41.16
XK4 vdd kg m vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cmem
