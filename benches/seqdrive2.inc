* Phase sequencer through d_cosim, with kit buffers on every switch gate

* Keep the project root a lowercase path, because ngspice lowercases the sim_args string.
* Measure a sequencer edge in every bench that uses these, because a missing vvp only
* warns (mismatched XSPICE/co-simulator counts) and leaves every output low.
* Run the clock during reset, because the outputs stay low until the first rising edge.
* Use one transient pass and one instance per ngspice process, because libvvp does not
* start again after a reset command and cannot run twice at once.
* Each frame length has a file of its own, because a deck that defines a second d_cosim
* model, even one never instantiated, leaves the sequencer idle.

.subckt seqdrive2 clkin rstn_in vdd vss sel_n0 sel_n1 rst0 rst1 colsel_n smp smp_n rd rrst
+ strobe

* clock and reset in
* buf_2 puts about 2 fF on the bench's 50 Ohm clock source
Xclkin clkin vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
* buf_1, reset carries no load but the bridge
Xrstn_in rstn_in vss vss vdd vdd rstn sky130_fd_sc_hd__buf_1
Ain [clk rstn] [dclk drstn] seq_in

* sequencer
* d_cosim sends each vector MSB first, so the rows run from the top down.
Aseq [dclk drstn] [dsel_n1 dsel_n0 drst1 drst0 dcolsel_n dsmp dsmp_n drd drrst dstrobe] seq_vvp

* back to analog
Aout [dsel_n1 dsel_n0 drst1 drst0 dcolsel_n dsmp dsmp_n drd drrst dstrobe] [gsel_n1 gsel_n0
+ grst1 grst0 gcolsel_n gsmp gsmp_n grd grrst gstrobe] seq_out

* gate drivers
* buf_1 for a row line, one pixel's row switch or reset gate and the line's wire
Xsel_n0 gsel_n0 vss vss vdd vdd sel_n0 sky130_fd_sc_hd__buf_1
Xsel_n1 gsel_n1 vss vss vdd vdd sel_n1 sky130_fd_sc_hd__buf_1
Xrst0 grst0 vss vss vdd vdd rst0 sky130_fd_sc_hd__buf_1
Xrst1 grst1 vss vss vdd vdd rst1 sky130_fd_sc_hd__buf_1
* buf_2 for the 8 um column switch
Xcolsel_n gcolsel_n vss vss vdd vdd colsel_n sky130_fd_sc_hd__buf_2
* buf_2 on both memory phases, for the switch with its dummies and matched edges
Xsmp gsmp vss vss vdd vdd smp sky130_fd_sc_hd__buf_2
Xsmp_n gsmp_n vss vss vdd vdd smp_n sky130_fd_sc_hd__buf_2
* buf_1 for a few fF of switch or latch gate
Xrd grd vss vss vdd vdd rd sky130_fd_sc_hd__buf_1
Xrrst grrst vss vss vdd vdd rrst sky130_fd_sc_hd__buf_1
Xstrobe gstrobe vss vss vdd vdd strobe sky130_fd_sc_hd__buf_1

* Bridge levels follow the deck's vdd parameter. One threshold at mid supply, because a
* band between in_low and in_high reads as X, and Verilog takes both 0 to X and X to 1
* as rising clock edges.
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
* delay is about a kit flop's clock to output
.model seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/phase_seq_rows2.vvp"]
+ delay=300p
.ends seqdrive2
