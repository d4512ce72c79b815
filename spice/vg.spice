* virtual ground: two pfet current conveyors in feedback over a cascoded nfet sink and copy
.subckt vg x vref ibias out lpa lpb vdd vss

* bias diode, 1 uA from the bench
XB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pfet bias line
XB1 pbd ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak inversion, so the standing source still saturates at 0.15 V
XB2 pbd pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* standing source line filter, 1 us as on J's line
XRP pbd pb vss sky130_fd_pr__res_high_po w=0.6 l=906 $ 500 kOhm
XCP pb vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, bottom plate on vdd

* cascode bias
XB3 vcn pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* W/L 1/33 puts n1 and n2 near 0.4 V, so N1 and N2 stay saturated at ff and 85 C while C2 still has room at m's sample level
XB4 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* standing bias into x
* five units, 5 uA against the conveyor's 4 uA: the output sink never drops below 1 uA between pixels
XS1 x pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2 x pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS3 x pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS4 x pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS5 x pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* conveyor sink bias
XB5 nbsd pbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB6 nbsd nbsd vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN nbsd nbs vss sky130_fd_pr__res_high_po w=0.6 l=906 $ 500 kOhm
XCN nbs vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF

* conveyor pair
* 60 um2 each, 1.07 mV offset sigma; 4 uA in weak inversion gives x about 110 uS, which keeps its pole above 40 MHz
XPB gb gb vref vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=69.74 ps=92.96
XPA lpa gb x vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=69.74 ps=92.96

* conveyor sinks
* four times the bias diode, 4 uA; W/L 0.5 for a gm/ID near 7, because XNA's noise reaches the copy one to one
* (9.6 nA of the sampled noise at W/L 2, 6.5 nA now). At ss_cold XNA sits just at the triode edge under its cascode.
XNB nb nbs vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNA na nbs vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascodes on vcn: lpa moves with the copy's current and would otherwise move NA's current with it, a CDS gain error near 0.7 %
* At ss gb sits low and XNBC runs in triode, but it still holds nb within 0.1 V of na.
XNBC gb vcn nb vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNAC lpa vcn na vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input sink and copy
* 25.6 um2 each, 0.66 mV sigma(Vt) in strong inversion: 0.5 % copy sigma. Their 0.3 pF of gate is the loop's whole compensation,
* 11 to 16 MHz crossover and 59 to 63 degrees at the four corners (vg_loop, schematic).
* The 1 um cascodes hold n2 within 7 mV of n1 while x sits at vref and out at m's level, 0.7 to 1.2 V lower.
XN1 n1 lpb vss vss sky130_fd_pr__nfet_01v8 w=4 l=6.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 n2 lpb vss vss sky130_fd_pr__nfet_01v8 w=4 l=6.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC1 x vcn n1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2 out vcn n2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends vg
