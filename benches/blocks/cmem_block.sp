* cmem block: memory error between the sample level and the read level of m, split by device
Vdd vdd 0 {vdd}
.include $ROOT/benches/fixture.inc
.param tclk0=10n tslot=15.625n
Vmm mmflag 0 {MC_MM_SWITCH}
Rmm mmflag 0 1k

* the virtual ground's bias diode, which cmem mirrors in the core
XB0 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input: the copy sinks 1 uA before the first pixel, the integrated current from slot 0, the reset current from slot 6
* pixels: dark, threshold (1 uA over dark), full scale (2 uA over dark)
* A row is always selected, so each reset level goes straight to the next pixel's integrated level.
.param idark=4u istd=1u tp0={tclk0} tpix={16*tslot} tedge=2n
.func tp(k) {tp0 + k*tpix}
.func ts(k, s) {tp(k) + s*tslot}
Iin out 0 pwl(0 {istd}
+ {tp(0)} {istd} {tp(0)+tedge} {idark} {ts(0,6)} {idark} {ts(0,6)+5n} {idark}
+ {tp(1)} {idark} {tp(1)+tedge} {idark+1u} {ts(1,6)} {idark+1u} {ts(1,6)+5n} {idark}
+ {tp(2)} {idark} {tp(2)+tedge} {idark+2u} {ts(2,6)} {idark+2u} {ts(2,6)+5n} {idark})
* the copy's drain and the wire
Cout out 0 12f

* phases through kit buffers: smp in slots 0 to 5, rd in slots 7 to 15
.param tr=0.1n
Vsmp smp_in 0 pwl(0 {vdd} {ts(0,6)} {vdd} {ts(0,6)+tr} 0 {tp(1)} 0 {tp(1)+tr} {vdd}
+ {ts(1,6)} {vdd} {ts(1,6)+tr} 0 {tp(2)} 0 {tp(2)+tr} {vdd} {ts(2,6)} {vdd} {ts(2,6)+tr} 0)
Vsmpn smpn_in 0 pwl(0 0 {ts(0,6)} 0 {ts(0,6)+tr} {vdd} {tp(1)} {vdd} {tp(1)+tr} 0
+ {ts(1,6)} 0 {ts(1,6)+tr} {vdd} {tp(2)} {vdd} {tp(2)+tr} 0 {ts(2,6)} 0 {ts(2,6)+tr} {vdd})
Vrd rd_in 0 pwl(0 0 {ts(0,7)} 0 {ts(0,7)+tr} {vdd} {tp(1)} {vdd} {tp(1)+tr} 0
+ {ts(1,7)} 0 {ts(1,7)+tr} {vdd} {tp(2)} {vdd} {tp(2)+tr} 0 {ts(2,7)} 0 {ts(2,7)+tr} {vdd} {tp(3)} {vdd} {tp(3)+tr} 0)
XBS smp_in 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2
XBSN smpn_in 0 0 vdd vdd smp_n sky130_fd_sc_hd__buf_2
XBR rd_in 0 0 vdd vdd rd sky130_fd_sc_hd__buf_2

XDUT out smp smp_n ibias vdd 0 cmem

* next stage: the output mirror, r held at vrr, iref 1 uA
Xout out rd iref r iout ibias vdd 0 outmirror
Iref iref 0 1u
Rrh vrr r 1k

.options reltol=1e-4
.control
set num_threads=1
op
let mm = v(mmflag)
set mmsample = "$&mm"
set jc = "@m.xdut.xjc.msky130_fd_pr__pfet_01v8[id]"
set mc = "@m.xdut.xmc.msky130_fd_pr__nfet_01v8[id]"
set kc = "@m.xdut.xk4.msky130_fd_pr__nfet_01v8[id]"
set nfx = ".msky130_fd_pr__nfet_01v8"
set pp = "[delvto]"
set pw = "[w]"
set pl = "[l]"

* passes: nominal, the switch and the dummy each 5 mV up, and the sample itself
set passes = ( nom xs1 xd1 )
if $mmsample = 1
  set passes = ( nom xs1 xd1 mm )
end
alterparam mc_mm_switch = 0
reset
foreach pass $passes
  strcmp isnom $pass nom
  strcmp ismm $pass mm
  set dev = xs1
  if $isnom <> 0
    if $ismm <> 0
      set dev = $pass
      set full = m.xdut.$dev$nfx
      let t = @$full$pp
      set d0 = "$&t"
      let t = $d0 + 5m
      alter @$full$pp = $&t
    end
  end
  if $ismm = 0
    alterparam mc_mm_switch = 1
    reset
  end
  save v(vdd) v(out) v(xdut.j) v(xdut.d) $jc $mc $kc v(tslot_v) v(tclk0_v)
  + @m.xdut.xj1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xjc.msky130_fd_pr__pfet_01v8[vdsat]
  + @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmc.msky130_fd_pr__nfet_01v8[vdsat]
  tran 0.05n 780n 0 0.05n
  if $isnom <> 0
    if $ismm <> 0
      alter @$full$pp = $d0
      let wd = @$full$pw*1e6
      let ld = @$full$pl*1e6
      * the kit scales nfet_01v8 mismatch up at small width, length and area
      let t = 3.356e-3/sqrt(wd*ld)*(0.008*8/ld + 0.992)*(0.035*7/wd + 0.965)*(0.001*56/(wd*ld) + 0.999)
      set sig = "$&t"
    end
  end
  let t = v(tslot_v)[0]
  set tslot = "$&t"
  let t = v(tclk0_v)[0]
  set tp0 = "$&t"
  let jn = abs($jc)
  let mn = abs($mc)
  let kn = abs($kc)
  let vm = v(out)
  let mj = v(vdd) - v(xdut.j) - abs(@m.xdut.xj1.msky130_fd_pr__pfet_01v8[vdsat])
  let mjc = v(xdut.j) - v(out) - abs(@m.xdut.xjc.msky130_fd_pr__pfet_01v8[vdsat])
  let mm1 = v(xdut.d) - @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
  let mmc = v(out) - v(xdut.d) - @m.xdut.xmc.msky130_fd_pr__nfet_01v8[vdsat]

  * even steps for the window means, read in the new plot that linearize opens
  set tstep = 0.05n
  linearize jn mn kn vm mj mjc mm1 mmc
  let t = time[1] - time[0]
  set step = "$&t"

  * window means: the last half of slot 5 for the sample, slots 13 and 14 for the read
  set names = ( thr full )
  set kk = 1
  repeat 2
    let a = floor(($tp0 + $kk*16*$tslot + 5.5*$tslot)/$step)
    let b = floor(($tp0 + $kk*16*$tslot + 6*$tslot)/$step)
    let c = floor(($tp0 + $kk*16*$tslot + 13*$tslot)/$step)
    let d = floor(($tp0 + $kk*16*$tslot + 15*$tslot)/$step)
    set nm = $names[$kk]
    let dj_na = (mean(jn[c,d]) - mean(jn[a,b]))*1e9
    let dm_na = -(mean(mn[c,d]) - mean(mn[a,b]))*1e9
    let dk_na = -(mean(kn[c,d]) - mean(kn[a,b]))*1e9
    let err_na = dj_na + dm_na + dk_na
    if $kk = 1
      let t = err_na
      set errthr = "$&t"
      if $isnom = 0
        set errthr_nom = "$&t"
      end
    end
    if $isnom = 0
      let vsmp_v = mean(vm[a,b])
      let vread_v = mean(vm[c,d])
      let t = vector(4)
      let t[0] = mean(mj[c,d])
      let t[1] = mean(mjc[c,d])
      let t[2] = mean(mm1[c,d])
      let t[3] = mean(mmc[a,b])
      let sat_mv = minimum(t)*1e3
      let satj = t[0]*1e3
      let satjc = t[1]*1e3
      let satm1 = t[2]*1e3
      let satmc = t[3]*1e3
      echo "err_{$nm}_na = $&err_na"
      echo "dj_{$nm}_na = $&dj_na"
      echo "dm_{$nm}_na = $&dm_na"
      echo "dk_{$nm}_na = $&dk_na"
      echo "vsmp_{$nm}_v = $&vsmp_v"
      echo "vread_{$nm}_v = $&vread_v"
      echo "sat_{$nm}_mv = $&sat_mv"
      echo "satj_{$nm}_mv = $&satj"
      echo "satjc_{$nm}_mv = $&satjc"
      echo "satm1_{$nm}_mv = $&satm1"
      echo "satmc_{$nm}_mv = $&satmc"
    end
    let t = $kk + 1
    set kk = "$&t"
  end

  * each device's share of the threshold-level error at its kit sigma
  if $isnom <> 0
    if $ismm <> 0
      let s = ($errthr - $errthr_nom)/5
      let share = s*$sig*1e3
      let t = share
      set share_$pass = "$&t"
      echo "share_{$pass}_na = $&share"
    end
  end
end
let inj_sigma_na = sqrt(($share_xs1)^2 + ($share_xd1)^2)
echo "inj_sigma_na = $&inj_sigma_na"
if $mmsample = 1
  let err_mm_na = $errthr
  echo "err_mm_na = $&err_mm_na"
end
.endc
.end
