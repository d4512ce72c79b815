* vg_loop: virtual-ground loop gain by Tian's method, with the column and the sampling memory as load
.param swing=0
Vdd vdd 0 {vdd}
* The loop must be opened inside the core, so the virtual ground and the memory run from their
* schematics here, with the wiring that extraction finds on x and m.
.include $ROOT/spice/vg.spice
.include $ROOT/spice/cmem.spice
.include $ROOT/benches/fixture.inc
.param tclk0=10n tslot=15.625n

* selected pixel held in reset at vrst less the light swing; 39 more pixels as line load
Bvpix vpix_s 0 V = v(vdd) - 1.25 - swing
Rvpix vpix_s vpix 1k
Xsel col 0 vdd pdsel vpix vdd 0 pixel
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

* the loop, opened between lpa and lpb
Xvg x vref ibias m lpa lpb vdd 0 vg
Vprobe lpa lpb dc 0 ac 1
Iprobe 0 lpb dc 0 ac 0

* next stage: the memory in its sample phase
Xmem m vdd 0 ibias vdd 0 cmem
Cwire_m m 0 20f
Cwire_x x 0 34f

.control
set num_threads=1

* dark, then full-scale light; each gets a voltage and a current injection
alterparam swing = 0
reset
ac dec 40 10k 3g
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 40 10k 3g
alterparam swing = 0.2
reset
alter Vprobe acmag=1
alter Iprobe acmag=0
ac dec 40 10k 3g
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 40 10k 3g

setplot ac2
let loop = -1/(1-1/(2*(ac1.i(vprobe)*v(lpb)-ac1.v(lpb)*i(vprobe))-ac1.v(lpb)-i(vprobe)))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fc_dark when loop_db=0 fall=1
meas ac phase_dark find loop_deg at=fc_dark
meas ac gain_dark find loop_db at=10k

setplot ac4
let loop = -1/(1-1/(2*(ac3.i(vprobe)*v(lpb)-ac3.v(lpb)*i(vprobe))-ac3.v(lpb)-i(vprobe)))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fc_full when loop_db=0 fall=1
meas ac phase_full find loop_deg at=fc_full
meas ac gain_full find loop_db at=10k

let pm_dark = 180 + ac2.phase_dark
let pm_full = 180 + phase_full
let pm = pm_dark
if pm_full < pm_dark
  let pm = pm_full
end
echo "fc_dark_hz = $&ac2.fc_dark"
echo "fc_full_hz = $&fc_full"
echo "pm_dark_deg = $&pm_dark"
echo "pm_full_deg = $&pm_full"
echo "pm_deg = $&pm"
.endc
.end
