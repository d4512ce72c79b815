* core_read: the drawn core decides four pixels at 60 nA either side of a 1 uA threshold

.param pixel_rate=4e6 tslot={1/(16*pixel_rate)} tclk0=80n
.param ithr=1u vpix={vdd-1.25}
* first guess of each pixel's swing in V for about 10 uA/V of readout gain, which the second pass corrects
.param sw0=0.09 sw1=0.09 sw2=0.09 sw3=0.09 sw4=0.09

Vdd vdd 0 {vdd}
.include $ROOT/spice/pixel.spice
.include $ROOT/spice/colsw.spice
.include $ROOT/benches/fixture.inc
Iref iref 0 {ithr}
Rirefp iref 0 1G
Vithr ithr_v 0 {ithr}
Rithr ithr_v 0 1G

* pixel k is read in cycle k from tclk0, and pixel 0 only primes the core
* pd is held at the reset level, and at vpix - swk from slot 14 before its cycle to its reset in slot 6
Vpd0 pds0 0 pwl(0 {vpix} {tclk0-2*tslot} {vpix} {tclk0-2*tslot+0.2n} {vpix-sw0} {tclk0+6*tslot} {vpix-sw0} {tclk0+6*tslot+0.2n} {vpix})
Vpd1 pds1 0 pwl(0 {vpix} {tclk0+14*tslot} {vpix} {tclk0+14*tslot+0.2n} {vpix-sw1} {tclk0+22*tslot} {vpix-sw1} {tclk0+22*tslot+0.2n} {vpix})
Vpd2 pds2 0 pwl(0 {vpix} {tclk0+30*tslot} {vpix} {tclk0+30*tslot+0.2n} {vpix-sw2} {tclk0+38*tslot} {vpix-sw2} {tclk0+38*tslot+0.2n} {vpix})
Vpd3 pds3 0 pwl(0 {vpix} {tclk0+46*tslot} {vpix} {tclk0+46*tslot+0.2n} {vpix-sw3} {tclk0+54*tslot} {vpix-sw3} {tclk0+54*tslot+0.2n} {vpix})
Vpd4 pds4 0 pwl(0 {vpix} {tclk0+62*tslot} {vpix} {tclk0+62*tslot+0.2n} {vpix-sw4} {tclk0+70*tslot} {vpix-sw4} {tclk0+70*tslot+0.2n} {vpix})
XRpd0 pds0 pd0 0 sky130_fd_pr__res_high_po w=0.6 l=5
XRpd1 pds1 pd1 0 sky130_fd_pr__res_high_po w=0.6 l=5
XRpd2 pds2 pd2 0 sky130_fd_pr__res_high_po w=0.6 l=5
XRpd3 pds3 pd3 0 sky130_fd_pr__res_high_po w=0.6 l=5
XRpd4 pds4 pd4 0 sky130_fd_pr__res_high_po w=0.6 l=5

* row lines: select through the pixel's whole cycle, handed to the next row on one edge, reset in slots 6 and 7
Vsel0 sel_s0 0 pulse({vdd} 0 {tclk0} 0.1n 0.1n {16*tslot-0.1n} 1)
Vsel1 sel_s1 0 pulse({vdd} 0 {tclk0+16*tslot} 0.1n 0.1n {16*tslot-0.1n} 1)
Vsel2 sel_s2 0 pulse({vdd} 0 {tclk0+32*tslot} 0.1n 0.1n {16*tslot-0.1n} 1)
Vsel3 sel_s3 0 pulse({vdd} 0 {tclk0+48*tslot} 0.1n 0.1n {16*tslot-0.1n} 1)
Vsel4 sel_s4 0 pulse({vdd} 0 {tclk0+64*tslot} 0.1n 0.1n {16*tslot-0.1n} 1)
Vrst0 rst_s0 0 pulse(0 {vdd} {tclk0+6*tslot} 0.1n 0.1n {2*tslot-0.1n} 1)
Vrst1 rst_s1 0 pulse(0 {vdd} {tclk0+22*tslot} 0.1n 0.1n {2*tslot-0.1n} 1)
Vrst2 rst_s2 0 pulse(0 {vdd} {tclk0+38*tslot} 0.1n 0.1n {2*tslot-0.1n} 1)
Vrst3 rst_s3 0 pulse(0 {vdd} {tclk0+54*tslot} 0.1n 0.1n {2*tslot-0.1n} 1)
Vrst4 rst_s4 0 pulse(0 {vdd} {tclk0+70*tslot} 0.1n 0.1n {2*tslot-0.1n} 1)
Xbsel0 sel_s0 0 0 vdd vdd sel_n0 sky130_fd_sc_hd__buf_1
Xbsel1 sel_s1 0 0 vdd vdd sel_n1 sky130_fd_sc_hd__buf_1
Xbsel2 sel_s2 0 0 vdd vdd sel_n2 sky130_fd_sc_hd__buf_1
Xbsel3 sel_s3 0 0 vdd vdd sel_n3 sky130_fd_sc_hd__buf_1
Xbsel4 sel_s4 0 0 vdd vdd sel_n4 sky130_fd_sc_hd__buf_1
Xbrst0 rst_s0 0 0 vdd vdd rst0 sky130_fd_sc_hd__buf_1
Xbrst1 rst_s1 0 0 vdd vdd rst1 sky130_fd_sc_hd__buf_1
Xbrst2 rst_s2 0 0 vdd vdd rst2 sky130_fd_sc_hd__buf_1
Xbrst3 rst_s3 0 0 vdd vdd rst3 sky130_fd_sc_hd__buf_1
Xbrst4 rst_s4 0 0 vdd vdd rst4 sky130_fd_sc_hd__buf_1

* core phases every 16 slots: smp in slots 0 to 5, rd 7 to 15, rrst 0 to 12, strobe 15
Vsmp smp_s 0 pulse({vdd} 0 {tclk0+6*tslot} 0.1n 0.1n {10*tslot-0.1n} {16*tslot})
Vsmpn smpn_s 0 pulse(0 {vdd} {tclk0+6*tslot} 0.1n 0.1n {10*tslot-0.1n} {16*tslot})
Vrd rd_s 0 pulse(0 {vdd} {tclk0+7*tslot} 0.1n 0.1n {9*tslot-0.1n} {16*tslot})
Vrrst rrst_s 0 pulse({vdd} 0 {tclk0+13*tslot} 0.1n 0.1n {3*tslot-0.1n} {16*tslot})
Vstb strobe_s 0 pulse(0 {vdd} {tclk0+15*tslot} 0.1n 0.1n {tslot-0.1n} {16*tslot})
Xbsmp smp_s 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2
Xbsmpn smpn_s 0 0 vdd vdd smp_n sky130_fd_sc_hd__buf_2
Xbrd rd_s 0 0 vdd vdd rd sky130_fd_sc_hd__buf_1
Xbrrst rrst_s 0 0 vdd vdd rrst sky130_fd_sc_hd__buf_1
Xbstb strobe_s 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_1
Xbcol 0 0 0 vdd vdd colsel_n sky130_fd_sc_hd__buf_2
XBQ q 0 0 vdd vdd qload sky130_fd_sc_hd__buf_1

* column: five read pixels and 35 held in reset as line load
Xrow0 col sel_n0 rst0 pd0 vrst vdd 0 pixel
Xrow1 col sel_n1 rst1 pd1 vrst vdd 0 pixel
Xrow2 col sel_n2 rst2 pd2 vrst vdd 0 pixel
Xrow3 col sel_n3 rst3 pd3 vrst vdd 0 pixel
Xrow4 col sel_n4 rst4 pd4 vrst vdd 0 pixel
Xload5 col vdd vdd pdl5 vrst vdd 0 pixel
Xload6 col vdd vdd pdl6 vrst vdd 0 pixel
Xload7 col vdd vdd pdl7 vrst vdd 0 pixel
Xload8 col vdd vdd pdl8 vrst vdd 0 pixel
Xload9 col vdd vdd pdl9 vrst vdd 0 pixel
Xload10 col vdd vdd pdl10 vrst vdd 0 pixel
Xload11 col vdd vdd pdl11 vrst vdd 0 pixel
Xload12 col vdd vdd pdl12 vrst vdd 0 pixel
Xload13 col vdd vdd pdl13 vrst vdd 0 pixel
Xload14 col vdd vdd pdl14 vrst vdd 0 pixel
Xload15 col vdd vdd pdl15 vrst vdd 0 pixel
Xload16 col vdd vdd pdl16 vrst vdd 0 pixel
Xload17 col vdd vdd pdl17 vrst vdd 0 pixel
Xload18 col vdd vdd pdl18 vrst vdd 0 pixel
Xload19 col vdd vdd pdl19 vrst vdd 0 pixel
Xload20 col vdd vdd pdl20 vrst vdd 0 pixel
Xload21 col vdd vdd pdl21 vrst vdd 0 pixel
Xload22 col vdd vdd pdl22 vrst vdd 0 pixel
Xload23 col vdd vdd pdl23 vrst vdd 0 pixel
Xload24 col vdd vdd pdl24 vrst vdd 0 pixel
Xload25 col vdd vdd pdl25 vrst vdd 0 pixel
Xload26 col vdd vdd pdl26 vrst vdd 0 pixel
Xload27 col vdd vdd pdl27 vrst vdd 0 pixel
Xload28 col vdd vdd pdl28 vrst vdd 0 pixel
Xload29 col vdd vdd pdl29 vrst vdd 0 pixel
Xload30 col vdd vdd pdl30 vrst vdd 0 pixel
Xload31 col vdd vdd pdl31 vrst vdd 0 pixel
Xload32 col vdd vdd pdl32 vrst vdd 0 pixel
Xload33 col vdd vdd pdl33 vrst vdd 0 pixel
Xload34 col vdd vdd pdl34 vrst vdd 0 pixel
Xload35 col vdd vdd pdl35 vrst vdd 0 pixel
Xload36 col vdd vdd pdl36 vrst vdd 0 pixel
Xload37 col vdd vdd pdl37 vrst vdd 0 pixel
Xload38 col vdd vdd pdl38 vrst vdd 0 pixel
Xload39 col vdd vdd pdl39 vrst vdd 0 pixel
* column line, about 320 um of metal 1 at an 8 um pixel pitch
Cwire_col col 0 40f

* the pixel current is read in series with the column switch
Vsense col colsw_in 0
Xcolsw colsw_in x colsel_n vdd colsw

Xdut x vref ibias iref vrr smp smp_n rd rrst strobe q iout vdd 0 core

.control
set num_threads=1
save v(q) v(vdd) i(Vsense) v(tslot_v) v(tclk0_v) v(ithr_v)
tran 1n 1.36u 0 1n
let tslot = v(tslot_v)[0]
let tclk0 = v(tclk0_v)[0]
let ithr = v(ithr_v)[0]

* pass 1: each pixel's CDS current, integrated level (slots 3 to 5) less reset level (slots 13 to 15)
let cds = vector(5)
foreach k 1 2 3 4
  let ts = tclk0 + (16*$k + 3)*tslot
  let te = tclk0 + (16*$k + 6)*tslot
  meas tran iint avg i(Vsense) from=$&ts to=$&te
  let ts = tclk0 + (16*$k + 13)*tslot
  let te = tclk0 + (16*$k + 16)*tslot
  meas tran irst avg i(Vsense) from=$&ts to=$&te
  let cds[$k] = iint - irst
end

* pass 2 scales the swings so that pixels 1 to 4 sit 60 nA above, below, below and above the threshold
let target = vector(5)
let target[1] = ithr + 60e-9
let target[2] = ithr - 60e-9
let target[3] = ithr - 60e-9
let target[4] = ithr + 60e-9
let calibrated = 1
foreach k 1 2 3 4
  if cds[$k] lt 0.3*ithr
    let calibrated = 0
  end
end

if calibrated
  foreach k 1 2 3 4
    let swing = 0.09*target[$k]/cds[$k]
    alterparam sw$k = $&swing
  end
  reset
  save v(q) v(vdd) i(Vsense)
  tran 1n 1.36u 0 1n

  * the first pass's vectors are read as tran1.NAME from here on
  let correct = 0
  let margin = 1
  foreach k 1 2 3 4
    let ts = tran1.tclk0 + (16*$k + 3)*tran1.tslot
    let te = tran1.tclk0 + (16*$k + 6)*tran1.tslot
    meas tran iint avg i(Vsense) from=$&ts to=$&te
    let ts = tran1.tclk0 + (16*$k + 13)*tran1.tslot
    let te = tran1.tclk0 + (16*$k + 16)*tran1.tslot
    meas tran irst avg i(Vsense) from=$&ts to=$&te
    let tq = tran1.tclk0 + (16*$k + 15.5)*tran1.tslot
    meas tran qk find v(q) at=$&tq
    let read = iint - irst
    let bright = qk gt 0.5*v(vdd)[0]
    let want = read gt tran1.ithr
    let correct = correct + 1 - abs(bright - want)
    if abs(read - tran1.ithr) lt margin
      let margin = abs(read - tran1.ithr)
    end
    let read_na = read*1e9
    echo "pixel $k cds_na $&read_na q_v $&qk bright $&bright expected $&want"
  end
  let margin_na = margin*1e9
  echo "margin_na = $&margin_na"
  echo "correct = $&correct"
else
  echo "pass 1 found a CDS current under 0.3 of the threshold, so the swings cannot be set"
  echo "correct = 0"
end
.endc
.end
