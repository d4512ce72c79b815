* pixel block: readout current, triode margin at reset, pd capacitance, threshold sensitivity
* The column is held at vref, as the virtual ground holds it, and pd is driven through the reset switch.

* supply and levels; Vsw is the light swing below the reset level
Vdd vdd 0 {vdd}
Vcol col 0 {vdd-0.15}
Vpdb vpdb 0 {vdd-1.25}
Vsw vpd vpdb 0
Vrst rst 0 {vdd}
XDUT col 0 rst pd vpd vdd 0 pixel

* second pixel for pd's capacitance: reset off, pd driven directly, drain at vref
Vcol2 col2 0 {vdd-0.15}
Vrst2 vrst2 0 {vdd-1.25}
Vpd2b pd2b 0 {vdd-1.25}
Vpd2 pd2 pd2b dc 0 ac 1
XCAP col2 0 0 pd2 vrst2 vdd 0 pixel

* The default tolerances leave a few nA of noise on a 3 uA sweep, as much as a 5 mV threshold step moves the CDS current.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
set pfx = ".msky130_fd_pr__pfet_01v8"
set pvt = "[vth]"
set pdv = "[delvto]"
set pw = "[w]"
set pl = "[l]"
set pc = "[cgg]"

* triode margin at reset of each readout device in the stack: Vsg - |Vth| - Vsd
op
let t = v(vdd) - v(xdut.a)
set vsd = "$&t"
set margin = 1
set cgg = 0
set devs = ( xm2a xm2b xm2c )
set srcs = ( vdd xdut.a2 xdut.a3 )
set drns = ( xdut.a2 xdut.a3 xdut.a )
let k = 1
repeat 3
  let t = k
  set kk = "$&t"
  set dev = $devs[$kk]
  set full = m.xdut.$dev$pfx
  let vth = abs(@$full$pvt)
  let t = (v($srcs[$kk]) - v(pd)) - vth - (v($srcs[$kk]) - v($drns[$kk]))
  if t < $margin
    set margin = "$&t"
  end
  let t = $cgg + @$full$pc
  set cgg = "$&t"
  let k = k + 1
end

* swing 0 to 0.2 V in 10 mV steps: point 0 dark, 8 near threshold, 20 full scale
dc Vsw 0 -0.2 -0.01
let t = i(vcol)[0]
set i0 = "$&t"
let t = i(vcol)[8] - i(vcol)[0]
set cds8 = "$&t"
let t = i(vcol)[20] - i(vcol)[0]
set cds20 = "$&t"
let lin = (i(vcol) - i(vcol)[0]) - (i(vcol)[20] - i(vcol)[0])*(vector(21)/20)
let t = maximum(abs(lin))/(i(vcol)[20] - i(vcol)[0])*100
set bow = "$&t"

* threshold sensitivities near threshold light, a 5 mV step each, and each device's share of its sigma
set var_sum = 0
foreach dev xm2a xm2b xm2c xm3
  set full = m.xdut.$dev$pfx
  let t = @$full$pdv
  set d0 = "$&t"
  let t = 5.856e-3/sqrt(@$full$pw*@$full$pl*1e12)
  set sig = "$&t"
  let t = $d0 + 5e-3
  alter @$full$pdv = $&t
  dc Vsw 0 -0.2 -0.01
  let s = ((i(vcol)[8] - i(vcol)[0]) - $cds8)*1e9/5
  alter @$full$pdv = $d0
  let share = s*$sig*1e3
  let t = $var_sum + share*share
  set var_sum = "$&t"
  echo "s_$dev = $&s"
  echo "share_$dev = $&share"
end

* pd capacitance at the reset level and at full scale, 1 MHz
ac lin 1 1meg 1meg
let t = abs(imag(i(vpd2)))/(2*pi*1e6)
set cpd_rst = "$&t"
alter Vpd2 dc = -0.2
ac lin 1 1meg 1meg
let t = abs(imag(i(vpd2)))/(2*pi*1e6)
set cpd_full = "$&t"

let i_dark_ua = $i0*1e6
let cds_thr_na = $cds8*1e9
let cds_full_ua = $cds20*1e6
let gain_uav = cds_full_ua/0.2
let bow_pct = $bow
let vsd_rst_mv = $vsd*1e3
let triode_mv = $margin*1e3
let cgg_m2_ff = $cgg*1e15
let cpd_rst_ff = $cpd_rst*1e15
let cpd_full_ff = $cpd_full*1e15
let cds_sigma_na = sqrt($var_sum)
echo "i_dark_ua = $&i_dark_ua"
echo "cds_thr_na = $&cds_thr_na"
echo "cds_full_ua = $&cds_full_ua"
echo "gain_uav = $&gain_uav"
echo "bow_pct = $&bow_pct"
echo "vsd_rst_mv = $&vsd_rst_mv"
echo "triode_mv = $&triode_mv"
echo "cgg_m2_ff = $&cgg_m2_ff"
echo "cpd_rst_ff = $&cpd_rst_ff"
echo "cpd_full_ff = $&cpd_full_ff"
echo "cds_sigma_na = $&cds_sigma_na"
.endc
.end
