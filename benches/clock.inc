* bench clock and reset
* the clock runs four slots before tclk0, because the sequencer's flops take the held reset only on a clock edge
Vclk clk_s 0 pulse(0 {vdd} {tclk0-4*tslot} 0.5n 0.5n {tslot/2-0.5n} {tslot})
Rclk clk_s clk 50
* reset ends in the low phase a quarter slot before the edge that presents slot 0
Vrstn rstn_s 0 pwl(0 0 {tclk0-tslot/4} 0 {tclk0-tslot/4+0.5n} {vdd})
Rrstn rstn_s rstn 50
