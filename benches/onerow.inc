* one row read over and over: the sequencer's recorded edges on row 0, rows 1 to 9 held off
.include $ROOT/build/phases/rows1.inc
Xseq vdd 0 sel_n0 rst0 colsel_n smp smp_n rd rrst strobe phases1
Xcol pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9
+ sel_n0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ rst0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vref ibias iref vrr vrst colsel_n smp smp_n rd rrst strobe q iout vdd 0 column
