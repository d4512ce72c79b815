* bench clock and reset
* clock: 50 Ohm source, 0.5 ns edges, first rising edge at tclk0
Vclk clk_s 0 pulse(0 {vdd} {tclk0} 0.5n 0.5n {tslot/2-0.5n} {tslot})
Rclk clk_s clk 50
Vrstn rstn_s 0 pwl(0 0 {tclk0-5n} 0 {tclk0-4.5n} {vdd})
Rrstn rstn_s rstn 50
