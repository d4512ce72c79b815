* column of 40 pixels with its column switch and core
.subckt column pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9
+ vref ibias iref vrr vrst colsel_n smp smp_n rd rrst strobe q iout vdd vss

* rows wired out to the benches
Xrow0 col sel_n0 rst0 pd0 vrst vdd vss pixel
Xrow1 col sel_n1 rst1 pd1 vrst vdd vss pixel
Xrow2 col sel_n2 rst2 pd2 vrst vdd vss pixel
Xrow3 col sel_n3 rst3 pd3 vrst vdd vss pixel
Xrow4 col sel_n4 rst4 pd4 vrst vdd vss pixel
Xrow5 col sel_n5 rst5 pd5 vrst vdd vss pixel
Xrow6 col sel_n6 rst6 pd6 vrst vdd vss pixel
Xrow7 col sel_n7 rst7 pd7 vrst vdd vss pixel
Xrow8 col sel_n8 rst8 pd8 vrst vdd vss pixel
Xrow9 col sel_n9 rst9 pd9 vrst vdd vss pixel

* line load: deselected, held in reset
Xrow10 col vdd vdd pd10 vrst vdd vss pixel
Xrow11 col vdd vdd pd11 vrst vdd vss pixel
Xrow12 col vdd vdd pd12 vrst vdd vss pixel
Xrow13 col vdd vdd pd13 vrst vdd vss pixel
Xrow14 col vdd vdd pd14 vrst vdd vss pixel
Xrow15 col vdd vdd pd15 vrst vdd vss pixel
Xrow16 col vdd vdd pd16 vrst vdd vss pixel
Xrow17 col vdd vdd pd17 vrst vdd vss pixel
Xrow18 col vdd vdd pd18 vrst vdd vss pixel
Xrow19 col vdd vdd pd19 vrst vdd vss pixel
Xrow20 col vdd vdd pd20 vrst vdd vss pixel
Xrow21 col vdd vdd pd21 vrst vdd vss pixel
Xrow22 col vdd vdd pd22 vrst vdd vss pixel
Xrow23 col vdd vdd pd23 vrst vdd vss pixel
Xrow24 col vdd vdd pd24 vrst vdd vss pixel
Xrow25 col vdd vdd pd25 vrst vdd vss pixel
Xrow26 col vdd vdd pd26 vrst vdd vss pixel
Xrow27 col vdd vdd pd27 vrst vdd vss pixel
Xrow28 col vdd vdd pd28 vrst vdd vss pixel
Xrow29 col vdd vdd pd29 vrst vdd vss pixel
Xrow30 col vdd vdd pd30 vrst vdd vss pixel
Xrow31 col vdd vdd pd31 vrst vdd vss pixel
Xrow32 col vdd vdd pd32 vrst vdd vss pixel
Xrow33 col vdd vdd pd33 vrst vdd vss pixel
Xrow34 col vdd vdd pd34 vrst vdd vss pixel
Xrow35 col vdd vdd pd35 vrst vdd vss pixel
Xrow36 col vdd vdd pd36 vrst vdd vss pixel
Xrow37 col vdd vdd pd37 vrst vdd vss pixel
Xrow38 col vdd vdd pd38 vrst vdd vss pixel
Xrow39 col vdd vdd pd39 vrst vdd vss pixel

* column line, about 320 um of metal 1 at an 8 um pixel pitch
Cwire_col col vss 40f

Xcolsw col x colsel_n vdd colsw
Xcore x vref ibias iref vrr smp smp_n rd rrst strobe q iout vdd vss core
.ends column
