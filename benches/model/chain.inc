* model core chain: the core behind the column switch and line load, fed at the column by a two-level bench current
* A deck that includes this sets isample, d_start, d_step and iref_level.

.param pixel_rate=4e6 tslot={1/(16*pixel_rate)} tclk0=80n
.func tshift(k) {0}
.include $ROOT/benches/fixture.inc
Iref iref 0 {iref_level}
Rirefp iref 0 1G

* sequencer edges of one row, as in the transistor benches
.include $ROOT/build/phases/rows1.inc
Xseq vdd 0 sel_n0 rst0 colsel_n smp smp_n rd rrst strobe phases1

* line load: 39 deselected pixels held in reset and the column wire, as in spice/column.spice
Xrow1 col vdd vdd pd1 vrst vdd 0 pixel
Xrow2 col vdd vdd pd2 vrst vdd 0 pixel
Xrow3 col vdd vdd pd3 vrst vdd 0 pixel
Xrow4 col vdd vdd pd4 vrst vdd 0 pixel
Xrow5 col vdd vdd pd5 vrst vdd 0 pixel
Xrow6 col vdd vdd pd6 vrst vdd 0 pixel
Xrow7 col vdd vdd pd7 vrst vdd 0 pixel
Xrow8 col vdd vdd pd8 vrst vdd 0 pixel
Xrow9 col vdd vdd pd9 vrst vdd 0 pixel
Xrow10 col vdd vdd pd10 vrst vdd 0 pixel
Xrow11 col vdd vdd pd11 vrst vdd 0 pixel
Xrow12 col vdd vdd pd12 vrst vdd 0 pixel
Xrow13 col vdd vdd pd13 vrst vdd 0 pixel
Xrow14 col vdd vdd pd14 vrst vdd 0 pixel
Xrow15 col vdd vdd pd15 vrst vdd 0 pixel
Xrow16 col vdd vdd pd16 vrst vdd 0 pixel
Xrow17 col vdd vdd pd17 vrst vdd 0 pixel
Xrow18 col vdd vdd pd18 vrst vdd 0 pixel
Xrow19 col vdd vdd pd19 vrst vdd 0 pixel
Xrow20 col vdd vdd pd20 vrst vdd 0 pixel
Xrow21 col vdd vdd pd21 vrst vdd 0 pixel
Xrow22 col vdd vdd pd22 vrst vdd 0 pixel
Xrow23 col vdd vdd pd23 vrst vdd 0 pixel
Xrow24 col vdd vdd pd24 vrst vdd 0 pixel
Xrow25 col vdd vdd pd25 vrst vdd 0 pixel
Xrow26 col vdd vdd pd26 vrst vdd 0 pixel
Xrow27 col vdd vdd pd27 vrst vdd 0 pixel
Xrow28 col vdd vdd pd28 vrst vdd 0 pixel
Xrow29 col vdd vdd pd29 vrst vdd 0 pixel
Xrow30 col vdd vdd pd30 vrst vdd 0 pixel
Xrow31 col vdd vdd pd31 vrst vdd 0 pixel
Xrow32 col vdd vdd pd32 vrst vdd 0 pixel
Xrow33 col vdd vdd pd33 vrst vdd 0 pixel
Xrow34 col vdd vdd pd34 vrst vdd 0 pixel
Xrow35 col vdd vdd pd35 vrst vdd 0 pixel
Xrow36 col vdd vdd pd36 vrst vdd 0 pixel
Xrow37 col vdd vdd pd37 vrst vdd 0 pixel
Xrow38 col vdd vdd pd38 vrst vdd 0 pixel
Xrow39 col vdd vdd pd39 vrst vdd 0 pixel
Cwire_col col 0 40f
Xcolsw col x colsel_n vdd colsw
Xcore x vref ibias iref vrr smp smp_n rd rrst strobe q iout vdd 0 core

* selected pixel as a bench current: the integrated level from the row's select to its reset, the reset
* level from there to the next row's select, with 1 ns edges on the sequencer's slots
* The sampled level stays the same in every cycle and only the read level moves, which is the model's own
* assumption that the memory's injection is one constant offset.
* Cycle c reads a difference of d_start + (c - 1) d_step, and cycle 0 primes at d_start.
.func iread(c) {isample - d_start - max(c - 1, 0)*d_step}
Ipix vdd col pwl(
+ {tclk0+0*tslot+0.2n} 0 {tclk0+0*tslot+1.2n} {isample}
+ {tclk0+6*tslot+0.2n} {isample} {tclk0+6*tslot+1.2n} {iread(0)}
+ {tclk0+16*tslot+0.2n} {iread(0)} {tclk0+16*tslot+1.2n} {isample}
+ {tclk0+22*tslot+0.2n} {isample} {tclk0+22*tslot+1.2n} {iread(1)}
+ {tclk0+32*tslot+0.2n} {iread(1)} {tclk0+32*tslot+1.2n} {isample}
+ {tclk0+38*tslot+0.2n} {isample} {tclk0+38*tslot+1.2n} {iread(2)}
+ {tclk0+48*tslot+0.2n} {iread(2)} {tclk0+48*tslot+1.2n} {isample}
+ {tclk0+54*tslot+0.2n} {isample} {tclk0+54*tslot+1.2n} {iread(3)}
+ {tclk0+64*tslot+0.2n} {iread(3)} {tclk0+64*tslot+1.2n} {isample}
+ {tclk0+70*tslot+0.2n} {isample} {tclk0+70*tslot+1.2n} {iread(4)}
+ {tclk0+80*tslot+0.2n} {iread(4)} {tclk0+80*tslot+1.2n} {isample}
+ {tclk0+86*tslot+0.2n} {isample} {tclk0+86*tslot+1.2n} {iread(5)}
+ {tclk0+96*tslot+0.2n} {iread(5)} {tclk0+96*tslot+1.2n} {isample}
+ {tclk0+102*tslot+0.2n} {isample} {tclk0+102*tslot+1.2n} {iread(6)}
+ {tclk0+112*tslot+0.2n} {iread(6)} {tclk0+112*tslot+1.2n} {isample}
+ {tclk0+118*tslot+0.2n} {isample} {tclk0+118*tslot+1.2n} {iread(7)}
+ {tclk0+128*tslot+0.2n} {iread(7)} {tclk0+128*tslot+1.2n} {isample}
+ {tclk0+134*tslot+0.2n} {isample} {tclk0+134*tslot+1.2n} {iread(8)}
+ {tclk0+144*tslot+0.2n} {iread(8)} {tclk0+144*tslot+1.2n} {isample}
+ {tclk0+150*tslot+0.2n} {isample} {tclk0+150*tslot+1.2n} {iread(9)}
+ {tclk0+160*tslot+0.2n} {iread(9)} {tclk0+160*tslot+1.2n} {isample}
+ {tclk0+166*tslot+0.2n} {isample} {tclk0+166*tslot+1.2n} {iread(10)}
+ {tclk0+176*tslot+0.2n} {iread(10)} {tclk0+176*tslot+1.2n} {isample}
+ {tclk0+182*tslot+0.2n} {isample} {tclk0+182*tslot+1.2n} {iread(11)})
Rpix vdd col 1G
