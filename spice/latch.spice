* StrongARM comparator on the reset node against a replica node
.subckt latch r vrr rrst strobe q vdd vss

* reset switch drive, one node for both switches
XMIN rrstb rrst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, two small gates
XMIP rrstb rrst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet for a balanced edge

* reset switches
* lvt because at vrr = 1.07 V a plain pfet has almost no overdrive at ss_cold.
XMSR vrr rrstb r vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: 30 kOhm still settles r within 1 ns, and the least channel charge
XMSP vrr rrstb rp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to XMSR

* replica load: what outmirror hangs on r, held off
* The native cascodes on r cannot be held off at 0 V, so the replica uses plain nfets of the same drain.
XDNR1 rp vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drain as the r cascode
XDNR2 rp vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drain as the r cascode
XDPS1 rp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the standing source unit
XDPS2 rp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the standing source unit
XDPC rp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the threshold copy cascode
* Held off, these fall short of the same devices conducting on r, and r has 6 fF more route in the core.
* An off pfet makes up the difference. It is 0.5 um long because at 0.15 um it leaked 26 nA into rp at ff, 1.62 V and 85 C.
XDTRIM rp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=23 l=0.5 ad=6.67 as=6.67 pd=46.58 ps=46.58 $ drain capacitance of r's devices and route

* low clamps
* A bright pixel or the strobe's kick pulls r down until this follower from vrr takes over, so the r copy
* keeps drain voltage. Its gate is on vrr and not on od, because r's motion in the window would
* otherwise reach iout through the gate. The twin on rp keeps the two nodes alike.
XMCL1 vdd vrr cl1 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of four natives, 1 nA at 70 mV and 1 uA at 0.47 V below vrr at ss_hot
XMCL2 cl1 vrr cl2 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack
XMCL3 cl2 vrr cl3 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack
XMCL4 cl3 vrr r vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack
XMCP1 vdd vrr cp1 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to the clamp on r
XMCP2 cp1 vrr cp2 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched
XMCP3 cp2 vrr cp3 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched
XMCP4 cp3 vrr rp vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched

* integrating capacitors
* They halve the transimpedance so that r stays near vrr in the window, and they keep the strobe's
* kickback small against the signal. Without them a 60 mV input reversed during the kick.
XCR r vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF, about r's own capacitance
XCRP rp vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ matched to XCR

* StrongARM
XMI1 x1 r tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input, 2.4 mV pair sigma
XMI2 x2 rp tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input, matched
XMT tail strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail, 1 mV resolves in 5 ns at ss_cold
XMN1 o1 o2 x1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ cross pair, 0.75 um2 so its offset divided by the input gain stays near 1 mV
XMN2 o2 o1 x2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ cross pair
XMP1 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ cross pair
XMP2 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ cross pair
XMPO1 o1 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge, minimum
XMPO2 o2 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge, minimum
XMPX1 x1 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge, minimum
XMPX2 x2 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge, minimum

* output inverters, so each StrongARM side sees the same load whatever q holds
XMV1N s1 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMV1P s1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet
XMV2N s2 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMV2P s2 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet

* NOR SR latch, q set when the replica side falls (r below the replica)
XMA1 na s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pull-up, twice minimum
XMA2 q qb na vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pull-up
XMA3 q s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMA4 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMB1 nb s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pull-up
XMB2 qb q nb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pull-up
XMB3 qb s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMB4 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

.ends latch
