* output mirror with threshold subtraction
.subckt outmirror m rd iref r iout ibias vdd vss

* read switch
* m sits near 1.1 V at full scale, where an nfet with its gate at 1.62 V no longer conducts,
* so the read switch is a transmission gate with its own inverter.
XMRDN m rd od vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low half of the m range, size only sets a few mV of drop
XMRDP m rdb od vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ high half of the m range, lvt for overdrive at ss_cold
XMIVN rdb rd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives one switch gate
XMIVP rdb rd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet for a balanced edge

* output diode, r copy and iout copy, placed I R D D R I
* Source degeneration sets the copy ratio at 0.3 V of effective overdrive with little gate area,
* which is what lets 0.7 % matching and a fast diode fit under the 1.27 V ceiling of m at 1.62 V.
* Each unit has a native cascode with its gate on od, the diode's own too, so every unit's drain sits
* near 0.9 V whatever r and iout do. Native, because an lvt cascode left the units 0.1 V of drain.
XMD1 ad od sd vss sky130_fd_pr__nfet_01v8 w=1.4 l=2 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ unit: moderate inversion at 0.75 uA, WL 2.8 um2
XKD1 od od ad vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascode: minimum, its mismatch moves the copy by 0.2 nA
XMR1 ar od sr vss sky130_fd_pr__nfet_01v8 w=1.4 l=2 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ unit
XKR1 r od ar vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascode
XMI1 ai od si vss sky130_fd_pr__nfet_01v8 w=1.4 l=2 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ unit
XKI1 iout od ai vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascode
XMI2 ai od si vss sky130_fd_pr__nfet_01v8 w=1.4 l=2 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ unit
XKI2 iout od ai vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascode
XMR2 ar od sr vss sky130_fd_pr__nfet_01v8 w=1.4 l=2 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ unit
XKR2 r od ar vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascode
XMD2 ad od sd vss sky130_fd_pr__nfet_01v8 w=1.4 l=2 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ unit
XKD2 od od ad vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascode

* degeneration, 160 kOhm a leg in two segments, placed D R I I R D
XRD1 sd rdm vss sky130_fd_pr__res_high_po w=0.6 l=145 $ 80 kOhm segment, width for 0.15 % leg matching
XRR1 sr rrm vss sky130_fd_pr__res_high_po w=0.6 l=145 $ segment
XRI1 si rim vss sky130_fd_pr__res_high_po w=0.6 l=145 $ segment
XRI2 rim vss vss sky130_fd_pr__res_high_po w=0.6 l=145 $ segment
XRR2 rrm vss vss sky130_fd_pr__res_high_po w=0.6 l=145 $ segment
XRD2 rdm vss vss sky130_fd_pr__res_high_po w=0.6 l=145 $ segment

* standing current, 0.5 uA into od, r and iout, placed I R B B S S B B R I
XMBN pb ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit as the bias diode, 1 uA
XMB1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit: long for 5 nA pair matching at 0.5 uA
XMB2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMB3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMB4 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMS1 od pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMS2 od pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMSR1 r pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMSR2 r pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMSI1 istand pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMSI2 istand pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit

* iout standing current steering
* While rd is open the iout standing current goes into od, so od waits at the level of 0.5 uA of
* CDS current rather than at dark. The first half of the read's step is then already taken, which
* keeps a pixel near threshold settled with the layout's wiring on od. Steering the r standing current
* as well would start od at threshold but leaves a dark pixel 30 nA high at ss_hot.
XMSII istand rdb iout vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, passes 0.5 uA at a few mV
XMSIO istand rd od vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* threshold mirror, six stacks of two a side, placed T C T C T C C T C T C T
* W/L of 0.45 keeps iref above 0.19 V at 2 uA and ss_cold, and 720 um2 a side gives 3 nA.
XMT1A t1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
XMT1B cd iref t1 vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
XMT2A t2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
XMT2B cd iref t2 vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
XMT3A t3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
XMT3B cd iref t3 vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
XMT4A t4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
XMT4B cd iref t4 vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
XMT5A t5 iref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
XMT5B cd iref t5 vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
XMT6A t6 iref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
XMT6B cd iref t6 vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
XMC1A c1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
XMC1B cc iref c1 vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
XMC2A c2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
XMC2B cc iref c2 vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
XMC3A c3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
XMC3B cc iref c3 vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
XMC4A c4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
XMC4B cc iref c4 vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
XMC5A c5 iref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
XMC5B cc iref c5 vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
XMC6A c6 iref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
XMC6B cc iref c6 vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit


* threshold cascodes
* XMCD repeats the copy cascode in the diode leg, so both sets of stacks see the same drain voltage.
* Without it r would see the copy's drain, whose capacitance runs from 16 to 31 fF over the iref range
* and could not be matched on the replica. Gated from iref, it holds the copy at about 0.3 V.
XMCD iref iref cd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMCC
XMCC r iref cc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide and short, so its Vsg sits 0.3 V below the stacks'

.ends outmirror
