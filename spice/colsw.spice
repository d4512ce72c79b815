* column switch
.subckt colsw col x sel_n vdd
* 8 um wide: under 1 kOhm, so under 10 mV at 10 uA with its source near vdd - 0.15 V
XM1 x sel_n col vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends colsw
