* vg block: copy error against the input sink at the memory's sample level and at the read level, and its mismatch split
Vdd vdd 0 {vdd}
.include $ROOT/benches/fixture.inc
.param tclk0=10n tslot=15.625n
Vmm mmflag 0 {MC_MM_SWITCH}
Rmm mmflag 0 1k

* selected pixel, pd driven through 1 kOhm; 39 more pixels as line load
Vpix vpix_s 0 dc {vdd-1.25}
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
Cwire_x x 0 5f


* loop closed, the memory sampling at out
Xvg x vref ibias out lpa lpa vdd 0 vg
Xmem out vdd 0 ibias vdd 0 cmem
Cwire_m out 0 8f

* read level of m, where the output diode holds it; Rread is opened for the sample level
Vread vread 0 dc 1.0
Rread vread out 1e12

* Operating points are compared at the nA level on 5 uA branches.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
op
let mm = v(mmflag)
set mmsample = "$&mm"

set nfx = ".msky130_fd_pr__nfet_01v8"
set pfx = ".msky130_fd_pr__pfet_01v8"
set pp = "[delvto]"
set pw = "[w]"
set pl = "[l]"
set pid = "[id]"
set pvd = "[vdsat]"
set pix = "@m.xsel.xm3.msky130_fd_pr__pfet_01v8[id]"
set c1 = "@m.xvg.xc1.msky130_fd_pr__nfet_01v8[id]"
set c2 = "@m.xvg.xc2.msky130_fd_pr__nfet_01v8[id]"

* nominal pass
alterparam mc_mm_switch = 0
reset

* dark and full scale at the sample level, dark at the read level
let t = v(vdd) - 1.25
set vdark = "$&t"
let t = v(vdd) - 1.45
set vfull = "$&t"
set margin = 1
set vsmp_lo = 9
foreach point dark full read
  strcmp isfull $point full
  strcmp isread $point read
  if $isfull = 0
    alter vpix dc = $vfull
  else
    alter vpix dc = $vdark
  end
  if $isread = 0
    alter rread = 1
  else
    alter rread = 1e12
  end
  op
  let t = $c1
  set ix_$point = "$&t"
  let t = $c2
  set iout_$point = "$&t"
  let t = $pix
  set ipix_$point = "$&t"
  let t = v(out)
  set vout_$point = "$&t"
  if t < $vsmp_lo
    set vsmp_lo = "$&t"
  end
  foreach dev xn1 xn2
    strcmp isn2 $dev xn2
    let t = v(xvg.n1) - @m.xvg.$dev$nfx$pvd
    if $isn2 = 0
      let t = v(xvg.n2) - @m.xvg.$dev$nfx$pvd
    end
    if t < $margin
      set margin = "$&t"
    end
  end
  * XNBC is left out: gb sits low at ss, and in triode it still holds nb near na
  let t = vector(4)
  let t[0] = v(out) - v(xvg.n2) - @m.xvg.xc2$nfx$pvd
  let t[1] = v(xvg.na) - @m.xvg.xna$nfx$pvd
  let t[2] = v(xvg.nb) - @m.xvg.xnb$nfx$pvd
  let t[3] = v(lpa) - v(xvg.na) - @m.xvg.xnac$nfx$pvd
  let t = minimum(t)
  if t < $margin
    set margin = "$&t"
  end
  let t = v(xvg.n1)
  set vn1_$point = "$&t"
  let t = v(xvg.vcn)
  set vcn = "$&t"
  let t = v(xvg.nb) - v(xvg.na)
  set dnab = "$&t"
  let t = v(xvg.n2)
  set vn2_$point = "$&t"
end
alter rread = 1e12

* threshold light: 1 uA over the dark current, one secant step
let t = 0.2*1e-6/($ipix_full - $ipix_dark)
set sw1 = "$&t"
let t = $vdark - $sw1
alter vpix dc = $&t
op
let t = $pix - $ipix_dark
let t = $sw1 + ($sw1 - 0.2)*(1e-6 - t)/(t - ($ipix_full - $ipix_dark))
set sw2 = "$&t"
let t = $vdark - $sw2
set vthr = "$&t"
alter vpix dc = $vthr
op
let t = $c1
set ix_thr = "$&t"
let t = $c2
set iout_thr = "$&t"
let t = $pix
set ipix_thr = "$&t"
let t = (v(x) - v(vref))*1e3
set vx_off_mv = "$&t"
let t = $iout_thr - $iout_read
set cds0 = "$&t"
let t = $cds0 - ($ipix_thr - $ipix_dark)
set cds_err = "$&t"

let err_dark_na = ($iout_dark - $ix_dark)*1e9
let err_thr_na = ($iout_thr - $ix_thr)*1e9
let err_full_na = ($iout_full - $ix_full)*1e9
let err_read_na = ($iout_read - $ix_read)*1e9
let cds_err_na = $cds_err*1e9
let sat_margin_mv = $margin*1e3
let vout_smp_v = $vsmp_lo
let dvn_mv = ($vn2_dark - $vn1_dark)*1e3
let vn1_v = $vn1_dark
let dnab_mv = $dnab*1e3
let ipix_dark_ua = $ipix_dark*1e6
let ipix_full_ua = $ipix_full*1e6
echo "err_dark_na = $&err_dark_na"
echo "err_thr_na = $&err_thr_na"
echo "err_full_na = $&err_full_na"
echo "err_read_na = $&err_read_na"
echo "cds_err_na = $&cds_err_na"
echo "sat_margin_mv = $&sat_margin_mv"
echo "vout_smp_v = $&vout_smp_v"
echo "vn1_v = $&vn1_v"
let vcn_v = $vcn
echo "vcn_v = $&vcn_v"
echo "dvn_mv = $&dvn_mv"
echo "dnab_mv = $&dnab_mv"
echo "vx_off_mv = $vx_off_mv"
echo "ipix_dark_ua = $&ipix_dark_ua"
echo "ipix_full_ua = $&ipix_full_ua"

* threshold sensitivities of the CDS output at 1 uA, in nA/mV, and each device's share of its sigma
set var_sum = 0
foreach dev xn1 xn2 xc1 xc2 xna xnb xnac xnbc xb0 xb1 xb4 xb6 xpa xpb xs1 xs2 xs3 xs4 xs5 xb2 xb3 xb5
  set full = m.xvg.$dev$nfx
  set avt = 3.356e-3
  set kind = n
  foreach pdev xpa xpb xs1 xs2 xs3 xs4 xs5 xb2 xb3 xb5
    strcmp same $dev $pdev
    if $same = 0
      set kind = p
    end
  end
  strcmp isn $kind n
  if $isn <> 0
    set full = m.xvg.$dev$pfx
    set avt = 5.856e-3
  end
  let t = @$full$pp
  set d0 = "$&t"
  let wd = @$full$pw * 1e6
  let ld = @$full$pl * 1e6
  let sig = $avt/sqrt(wd*ld)
  * the kit scales nfet_01v8 mismatch up at small width, length and area; pfet_01v8 has no such factors
  if $isn = 0
    let sig = sig*(0.008*8/ld + 0.992)*(0.035*7/wd + 0.965)*(0.001*56/(wd*ld) + 0.999)
  end
  set sig = "$&sig"
  let t = $d0 + 1m
  alter @$full$pp = $&t
  alter vpix dc = $vthr
  alter rread = 1e12
  op
  let t = $c2
  set ia = "$&t"
  alter vpix dc = $vdark
  alter rread = 1
  op
  let ib = $c2
  alter @$full$pp = $d0
  let s = (($ia - ib) - $cds0)*1e9
  let share = s*$sig*1e3
  let t = $var_sum + share*share
  set var_sum = "$&t"
  echo "share_$dev = $&share"
end
let split_na = sqrt($var_sum)
echo "split_na = $&split_na"

* the sample itself, against the nominal pixel difference
if $mmsample = 1
  alterparam mc_mm_switch = 1
  reset
  alter vpix dc = $vthr
  alter rread = 1e12
  op
  let t = $c2
  set ia = "$&t"
  let t = $pix
  set pa = "$&t"
  alter vpix dc = $vdark
  alter rread = 1
  op
  let cds_mm_na = (($ia - $c2) - ($pa - $pix))*1e9
  echo "cds_mm_na = $&cds_mm_na"
end
.endc
.end
