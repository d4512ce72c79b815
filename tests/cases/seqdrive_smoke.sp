seqdrive smoke test, two rows at 64 MHz and 1.8 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/seqdrive2.inc

.param vdd=1.8
.param period=15.625n
.temp 27

* supply
Vdd vdd 0 {vdd}

* 64 MHz clock with 100 ps edges, through 50 Ohm of poly
Vclk clksrc 0 pulse(0 {vdd} 2n 100p 100p {period/2-100p} {period})
XRclk clksrc clkin sky130_fd_pr__res_generic_po w=1 l=1.04

* reset released between rising edges, so slot 0 starts at the edge at 48.9 ns
Vrstn rstnsrc 0 pwl(0 0 41n 0 41.2n {vdd})
XRrstn rstnsrc rstn sky130_fd_pr__res_generic_po w=1 l=1.04

Xseq clkin rstn vdd 0 sel_n0 sel_n1 rst0 rst1 colsel_n smp smp_n rd rrst strobe seqdrive2

* gate loads, 8 fF on a row line or a small gate and 32 fF on the column and memory switches
XCsel0 sel_n0 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCsel1 sel_n1 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCrst0 rst0 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCrst1 rst1 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCcolsel colsel_n 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCsmp smp 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCsmp_n smp_n 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCrd rd 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCrrst rrst 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCstrobe strobe 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
set num_threads=1
save clkin sel_n0 sel_n1 rst0 rst1 colsel_n smp smp_n rd rrst strobe

* Keep the maximum step above 10 ps. At 10 ps this deck stopped at a clock corner with a
* timestep of 1e-23 s, and moving the clock by 0.3 ps cleared it.
tran 20p 560n

* reset state
meas tran sel_n0_in_reset find v(sel_n0) at=30n
meas tran smp_in_reset find v(smp) at=30n
meas tran smp_n_in_reset find v(smp_n) at=30n

* first pixel, row 0
meas tran sel_n0_fall when v(sel_n0)=0.9 fall=1 td=40n
meas tran smp_rise when v(smp)=0.9 rise=1
meas tran smp_n_fall when v(smp_n)=0.9 fall=1 td=40n
meas tran smp_fall when v(smp)=0.9 fall=1
meas tran rst0_rise when v(rst0)=0.9 rise=1
meas tran rd_rise when v(rd)=0.9 rise=1
meas tran rrst_rise when v(rrst)=0.9 rise=1
meas tran strobe_rise when v(strobe)=0.9 rise=1
meas tran rd_fall when v(rd)=0.9 fall=1
meas tran sel_n0_rise when v(sel_n0)=0.9 rise=1 td=40n

* second pixel, row 1
meas tran sel_n1_fall when v(sel_n1)=0.9 fall=1 td=40n
meas tran smp_rise_row1 when v(smp)=0.9 rise=2
meas tran rst1_rise when v(rst1)=0.9 rise=1

* handover gaps, one slot is 15.6 ns
let smp_to_rd = rd_rise - smp_fall
let rd_to_smp = smp_rise_row1 - rd_fall
let row_to_row = sel_n1_fall - sel_n0_rise
let smp_skew = smp_rise - smp_n_fall
print smp_to_rd rd_to_smp row_to_row smp_skew
.endc
.end
