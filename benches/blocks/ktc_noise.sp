* ktc_noise: sampled noise of the memory's storage gate, an estimate from .noise (ngspice has no periodic noise analysis)
Vdd vdd 0 {vdd}
.include $ROOT/benches/fixture.inc
.param tclk0=10n tslot=15.625n

* selected pixel at threshold light, reset off, pd held through 1 kOhm
* pd would float on its own 32 fF in the sample phase. Holding it keeps the pixel's reset noise,
* which is not the memory's, out of the figure.
.param swing=0.08
Vpix vpix_s 0 dc {vdd-1.25-swing} ac 1
Rvpix vpix_s pdsel 1k
Xsel col 0 0 pdsel vrst vdd 0 pixel

* 39 more pixels as line load
Xl1 col vdd vdd pdl1 vrst vdd 0 pixel
Xl2 col vdd vdd pdl2 vrst vdd 0 pixel
Xl3 col vdd vdd pdl3 vrst vdd 0 pixel
Xl4 col vdd vdd pdl4 vrst vdd 0 pixel
Xl5 col vdd vdd pdl5 vrst vdd 0 pixel
Xl6 col vdd vdd pdl6 vrst vdd 0 pixel
Xl7 col vdd vdd pdl7 vrst vdd 0 pixel
Xl8 col vdd vdd pdl8 vrst vdd 0 pixel
Xl9 col vdd vdd pdl9 vrst vdd 0 pixel
Xl10 col vdd vdd pdl10 vrst vdd 0 pixel
Xl11 col vdd vdd pdl11 vrst vdd 0 pixel
Xl12 col vdd vdd pdl12 vrst vdd 0 pixel
Xl13 col vdd vdd pdl13 vrst vdd 0 pixel
Xl14 col vdd vdd pdl14 vrst vdd 0 pixel
Xl15 col vdd vdd pdl15 vrst vdd 0 pixel
Xl16 col vdd vdd pdl16 vrst vdd 0 pixel
Xl17 col vdd vdd pdl17 vrst vdd 0 pixel
Xl18 col vdd vdd pdl18 vrst vdd 0 pixel
Xl19 col vdd vdd pdl19 vrst vdd 0 pixel
Xl20 col vdd vdd pdl20 vrst vdd 0 pixel
Xl21 col vdd vdd pdl21 vrst vdd 0 pixel
Xl22 col vdd vdd pdl22 vrst vdd 0 pixel
Xl23 col vdd vdd pdl23 vrst vdd 0 pixel
Xl24 col vdd vdd pdl24 vrst vdd 0 pixel
Xl25 col vdd vdd pdl25 vrst vdd 0 pixel
Xl26 col vdd vdd pdl26 vrst vdd 0 pixel
Xl27 col vdd vdd pdl27 vrst vdd 0 pixel
Xl28 col vdd vdd pdl28 vrst vdd 0 pixel
Xl29 col vdd vdd pdl29 vrst vdd 0 pixel
Xl30 col vdd vdd pdl30 vrst vdd 0 pixel
Xl31 col vdd vdd pdl31 vrst vdd 0 pixel
Xl32 col vdd vdd pdl32 vrst vdd 0 pixel
Xl33 col vdd vdd pdl33 vrst vdd 0 pixel
Xl34 col vdd vdd pdl34 vrst vdd 0 pixel
Xl35 col vdd vdd pdl35 vrst vdd 0 pixel
Xl36 col vdd vdd pdl36 vrst vdd 0 pixel
Xl37 col vdd vdd pdl37 vrst vdd 0 pixel
Xl38 col vdd vdd pdl38 vrst vdd 0 pixel
Xl39 col vdd vdd pdl39 vrst vdd 0 pixel
Cwire_col col 0 40f
Xcolsw col x 0 vdd colsw
Cwire_x x 0 5f

* virtual ground's copy on m, the memory sampling
Xvg x vref ibias m lpa lpa vdd 0 vg
Xmem m vdd 0 ibias vdd 0 cmem
Cwire_m m 0 8f

* bench temperature, read back for kT
Btemp kelvin 0 V = temper + 273.15
Rtemp kelvin 0 1G

* The default Sparse solver is kept, because .noise does not run under KLU.
.control
set num_threads=1
op
let kelvin = v(kelvin)
let gm = @m.xmem.xm1.msky130_fd_pr__nfet_01v8[gm]
let id = @m.xmem.xm1.msky130_fd_pr__nfet_01v8[id]
let cs = @c.xmem.xcs.c1[capacitance]

* The band starts at 1 MHz, because noise slower than the 125 ns from the end of the sample to the
* read window is in both and cancels. The spectrum rolls off from about 8 MHz, and the 1 GHz run
* shows how little lies far above that.
noise v(xmem.vg) vpix dec 20 1meg 100G 1
setplot noise2
let vn = onoise_total

* shares: the memory transistor with its cascode and switch, and J with its bias line
set nfx = ".msky130_fd_pr__nfet_01v8"
set pfx = ".msky130_fd_pr__pfet_01v8"
let memory = 0
foreach dev xm1 xmc xs1
  let memory = memory + onoise_total.m.xmem.$dev$nfx^2
end
let bias = onoise_total.m.xvg.xb0$nfx^2 + onoise_total.m.xmem.xb1$nfx^2 + onoise_total.m.xmem.xb2$pfx^2
foreach dev xj1 xj2 xj3 xj4 xj5 xj6 xj7 xj8 xj9 xj10 xjc
  let bias = bias + onoise_total.m.xmem.$dev$pfx^2
end

noise v(xmem.vg) vpix dec 20 1meg 1G
setplot noise4
let vn = onoise_total
noise v(xmem.vg) vpix dec 20 100k 100G
setplot noise6
let vn = onoise_total

let vn_uv = noise2.vn*1e6
let in_na = noise2.vn*op1.gm*1e9
let memory_uv = sqrt(noise2.memory)*1e6
let memory_na = memory_uv*op1.gm*1e3
let bias_uv = sqrt(noise2.bias)*1e6
let bias_na = bias_uv*op1.gm*1e3
let above_1g_pct = 100*(1 - (noise4.vn/noise2.vn)^2)
let from_100k_uv = noise6.vn*1e6
let hand_uv = sqrt(1.380649e-23*op1.kelvin/op1.cs)*1e6
let hand_na = hand_uv*op1.gm*1e3
let gm_us = op1.gm*1e6
let id_ua = op1.id*1e6
let cs_ff = op1.cs*1e15
echo "ktc_vn_uv = $&vn_uv"
echo "ktc_in_na = $&in_na"
echo "ktc_memory_uv = $&memory_uv"
echo "ktc_memory_na = $&memory_na"
echo "ktc_bias_uv = $&bias_uv"
echo "ktc_bias_na = $&bias_na"
echo "ktc_above_1g_pct = $&above_1g_pct"
echo "ktc_from_100k_uv = $&from_100k_uv"
echo "ktc_hand_uv = $&hand_uv"
echo "ktc_hand_na = $&hand_na"
echo "memory_gm_us = $&gm_us"
echo "memory_id_ua = $&id_ua"
echo "storage_cap_ff = $&cs_ff"
.endc
.end
