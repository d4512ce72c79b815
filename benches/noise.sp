* noise: sampled noise at the decision from .noise of the sampling, reading and pixel reset states
Vdd vdd 0 {vdd}
.include $ROOT/spice/column.spice
.include $ROOT/benches/noise_sources.inc

.param pixel_rate=4e6 tslot={1/(16*pixel_rate)}
Vtslot tslot_v 0 {tslot}
Rtslot tslot_v 0 1G noisy=0
Btemp kelvin 0 V = temper + 273.15
Rtemp kelvin 0 1G noisy=0
* threshold-level light, as in the mismatch bench
.param swthr=0.08
* state: 0 sampling, 1 reading, 2 pixel reset (sampling with the selected pixel's reset on)
.param state=0
.param reading={state == 1} resetting={state == 2}
* storage gate level held in the reading state, set from the sampling state's operating point
.param vgheld=0.65
* test currents for the transfers, off unless set
.param acr=0 acg=0 acp=0

Xcol pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9
+ sel_n0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ rst0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vref ibias iref vrr vrst colsel_n smp smp_n rd rrst strobe q iout vdd 0 column

* phase levels through 1 kOhm, as from a driver
Vsmp smp_s 0 {vdd*(1 - reading)}
Rsmp smp_s smp 1k
Vsmpn smpn_s 0 {vdd*reading}
Rsmpn smpn_s smp_n 1k
Vrd rd_s 0 {vdd*reading}
Rrd rd_s rd 1k
Vrrst rrst_s 0 {vdd*(1 - reading)}
Rrrst rrst_s rrst 1k
Vstrobe strobe_s 0 0
Rstrobe strobe_s strobe 1k
Vsel sel_s 0 0
Rsel sel_s sel_n0 1k
Vrst rst_s 0 {vdd*resetting}
Rrst rst_s rst0 1k
Vcolsel colsel_s 0 0
Rcolsel colsel_s colsel_n 1k

* storage gate, named xmem.vg in the schematic core and xmem_vg in the extracted one
* Both names are tied to vg through 0 V, so the bench runs on either. The name that the netlist
* lacks is a node of its own, which the source holds without current.
Vvgsch vg xcol.xcore.xmem.vg 0
Vvgext vg xcol.xcore.xmem_vg 0

* Floating nodes get their level through noiseless bench resistors, so that the operating point is defined:
* pd at the integrated level in the sample and at the reset level in the read, the held storage gate at
* its sampled level (both through 1 GOhm), and r at vrr through 30 kOhm while its reset switch is open.
* Leakage moves pd and the held gate by some mV through 1 GOhm (a 20 mV error on the gate is 1.7 uA
* at the output), so each hold is trimmed once from a first operating point.
* r's noise current is its noise voltage over its impedance, whatever holds it.
.param pdtrim=0
Vpdlevel pdlevel 0 {vdd - 1.25 - swthr*(1 - reading)}
Vpdtrim pdhold pdlevel {pdtrim}
Rpdhold pd0 pdhold 1G noisy=0
Vvghold vghold 0 {vgheld}
Rvghold vg vghold 1G noisy=0
Rrhold xcol.xcore.r vrr_s 30k noisy=0

* test currents
Itr 0 xcol.xcore.r dc 0 ac {acr}
Itg 0 vg dc 0 ac {acg}
Itp 0 pd0 dc 0 ac {acp}

* The default Sparse solver is kept, because .noise does not run under KLU.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sampling state, pd trimmed to the integrated level
op
let trim = v(pdlevel) - v(pd0)
set pdtrim = "$&trim"
alterparam pdtrim = $pdtrim
reset
op
let slot = v(tslot_v)*1e9
let vg_sample = v(vg)
let m_sample = v(xcol.xcore.m)
let pd_sample = v(pd0)
let x_sample = v(xcol.x)
let pix_sample = abs(@m.xcol.xrow0.xm3.msky130_fd_pr__pfet_01v8[id])*1e9
let ibias_ua = i(Vibias)*1e6
set vgsample = "$&vg_sample"
echo "tslot_ns = $&slot"
echo "sample_vg_v = $&vg_sample"
echo "sample_m_v = $&m_sample"
echo "sample_pd_v = $&pd_sample"
echo "sample_x_v = $&x_sample"
echo "sample_pixel_na = $&pix_sample"
echo "ibias_ua = $&ibias_ua"
let kelvin = v(kelvin)
set kelvin = "$&kelvin"

noise v(vg) Itg dec 20 1k 100G 1
let vn_uv = onoise_total*1e6
echo "sample_vg_noise_uv = $&vn_uv"
setplot previous
wrdata noise_sample.txt all

* pixel to storage gate in the sample
alterparam acp = 1
reset
ac lin 1 10k 10k
let gain = mag(v(vg))/mag(v(pd0))
echo "sample_pd_to_vg = $&gain"

* reading state, pd trimmed to the reset level and the storage gate to its sampled level
alterparam acp = 0
alterparam state = 1
alterparam pdtrim = 0
alterparam vgheld = $vgsample
reset
op
let trim = v(pdlevel) - v(pd0)
set pdtrim = "$&trim"
let held = 2*$vgsample - v(vg)
set vgheld = "$&held"
alterparam pdtrim = $pdtrim
alterparam vgheld = $vgheld
reset
op
let vg_read = v(vg)
let m_read = v(xcol.xcore.m)
let pd_read = v(pd0)
let r_read = (v(xcol.xcore.r) - v(vrr_s))*1e3
let iout_read = i(Viout)*1e9
let pix_read = abs(@m.xcol.xrow0.xm3.msky130_fd_pr__pfet_01v8[id])*1e9
let iref_ua = i(Viref)*1e6
echo "read_vg_v = $&vg_read"
echo "read_m_v = $&m_read"
echo "read_pd_v = $&pd_read"
echo "read_r_mv = $&r_read"
echo "read_iout_na = $&iout_read"
echo "read_pixel_na = $&pix_read"
echo "iref_ua = $&iref_ua"

noise v(xcol.xcore.r) Itr dec 20 1k 100G 1
setplot previous
wrdata noise_read.txt all

* impedance of r over the same grid
alterparam acr = 1
reset
ac dec 20 1k 100G
let zr = mag(v(xcol.xcore.r))
wrdata noise_zr.txt zr

* transfers at 10 kHz, where every transfer is flat
ac lin 1 10k 10k
let zr = mag(v(xcol.xcore.r))
echo "read_zr_ohm = $&zr"

* storage gate to r
alterparam acr = 0
alterparam acg = 1
reset
ac lin 1 10k 10k
let gain = mag(v(xcol.xcore.r))/mag(v(vg))
echo "read_vg_to_r_ohm = $&gain"

* pixel to r
alterparam acg = 0
alterparam acp = 1
reset
ac lin 1 10k 10k
let gain = mag(v(xcol.xcore.r))/mag(v(pd0))
echo "read_pd_to_r_ohm = $&gain"

* pixel reset state: kT/C of pd
alterparam acp = 0
alterparam state = 2
reset
noise v(pd0) Itp dec 20 1k 100G
let ktc_uv = onoise_total*1e6
let cpd_ff = 1.380649e-23*$kelvin/onoise_total^2*1e15
echo "reset_pd_noise_uv = $&ktc_uv"
echo "reset_pd_cap_ff = $&cpd_ff"
.endc
.end
