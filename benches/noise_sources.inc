* bias sources of the noise bench: the fixture's bias voltages, and kit mirrors for the bias currents

* bias voltages track vdd, each through its own source resistance
Bvref vref_s 0 V = max(v(vdd) - 0.15, 0)
Rvref vref_s vref 1k
Bvrst vrst_s 0 V = max(v(vdd) - 1.25, 0)
Rvrst vrst_s vrst 1k
Bvrr vrr_s 0 V = max(v(vdd) - 0.55, 0)
Rvrr vrr_s vrr 1k

* ibias, 1 uA into the channel's bias diode from a pfet mirror
* An ideal source is silent in .noise, so each bias current comes from a kit diode and its 1:1 copy,
* whose noise reaches every bias line of the channel as a real generator's would.
Igbias gbias 0 1u
XGB1 gbias gbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGB2 ibias_m gbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vibias ibias_m ibias 0

* iref, 1 uA out of the threshold diode from an nfet mirror
Igref vdd gref 1u
XGR1 gref gref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGR2 iref_m gref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Viref iref iref_m 0

* test output held at the reset node's level through 1 kOhm, as in the other benches
Biout iout_s 0 V = max(v(vdd) - 0.55, 0)
Riout iout_s iout_m 1k
Viout iout_m iout 0
