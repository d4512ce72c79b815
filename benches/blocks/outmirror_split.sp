* outmirror split: each device's threshold sensitivity times its sigma at 1 uA of CDS current
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
XMBD ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Iref iref 0 1u
Vrr vrr 0 {vdd-0.55}
Vmid mid 0 {vdd/2}
Vr vrr r 0
Vi mid iout 0
Im vdd m 1u
Vrd rd 0 {vdd}
XDUT m rd iref r iout ibias vdd 0 outmirror

* The loop addresses devices by their schematic names and reads kit sigma as A over sqrt(W L).
.control
set num_threads=1
op
let od_v = v(xdut.od)
let cc_v = v(xdut.cc)
let pb_v = v(xdut.pb)
let iref_v = v(iref)
let sd_v = v(xdut.sd)
let cd_v = v(xdut.cd)
let vds_main = v(xdut.ad) - v(xdut.sd)
print od_v cc_v pb_v iref_v sd_v cd_v vds_main
* systematic split at r: threshold copy, standing sources, r copy, against iout and the diode
let thr_na = -@m.xdut.xmcc.msky130_fd_pr__pfet_01v8[id]*1e9
let stand_r_na = -(@m.xdut.xmsr1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmsr2.msky130_fd_pr__pfet_01v8[id])*1e9
let stand_od_na = -(@m.xdut.xms1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xms2.msky130_fd_pr__pfet_01v8[id])*1e9
let stand_i_na = -(@m.xdut.xmsi1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmsi2.msky130_fd_pr__pfet_01v8[id])*1e9
let copy_r_na = (@m.xdut.xmr1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmr2.msky130_fd_pr__nfet_01v8[id])*1e9
let copy_i_na = (@m.xdut.xmi1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmi2.msky130_fd_pr__nfet_01v8[id])*1e9
let diode_na = (@m.xdut.xmd1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmd2.msky130_fd_pr__nfet_01v8[id])*1e9
print thr_na stand_r_na stand_od_na stand_i_na copy_r_na copy_i_na diode_na
set r0 = "$&i(Vr)"
set i0 = "$&i(Vi)"
set sum_r = 0
set sum_i = 0

* nfet_01v8, A = 3.356 mV um
foreach d xmd1 xmd2 xmr1 xmr2 xmi1 xmi2 xmbn xmrdn xmivn
  let w = @m.xdut.{$d}.msky130_fd_pr__nfet_01v8[w]*1e6
  let l = @m.xdut.{$d}.msky130_fd_pr__nfet_01v8[l]*1e6
  let sigma = 3.356m/sqrt(w*l)
  set sg = "$&sigma"
  let d0v = @m.xdut.{$d}.msky130_fd_pr__nfet_01v8[delvto]
  set d0 = "$&d0v"
  alter @m.xdut.{$d}.msky130_fd_pr__nfet_01v8[delvto] = $d0 + $sg
  op
  let dr = (i(Vr) - $r0)*1e9
  let di = (i(Vi) - $i0)*1e9
  echo "split $d sigma_v $sg r_na $&dr iout_na $&di"
  let sr = $sum_r + dr*dr
  let si = $sum_i + di*di
  set sum_r = "$&sr"
  set sum_i = "$&si"
  alter @m.xdut.{$d}.msky130_fd_pr__nfet_01v8[delvto] = $d0
end

* nfet_01v8_lvt, A = 5.456 mV um
foreach d xmcl
  let w = @m.xdut.{$d}.msky130_fd_pr__nfet_01v8_lvt[w]*1e6
  let l = @m.xdut.{$d}.msky130_fd_pr__nfet_01v8_lvt[l]*1e6
  let sigma = 5.456m/sqrt(w*l)
  set sg = "$&sigma"
  let d0v = @m.xdut.{$d}.msky130_fd_pr__nfet_01v8_lvt[delvto]
  set d0 = "$&d0v"
  alter @m.xdut.{$d}.msky130_fd_pr__nfet_01v8_lvt[delvto] = $d0 + $sg
  op
  let dr = (i(Vr) - $r0)*1e9
  let di = (i(Vi) - $i0)*1e9
  echo "split $d sigma_v $sg r_na $&dr iout_na $&di"
  let sr = $sum_r + dr*dr
  let si = $sum_i + di*di
  set sum_r = "$&sr"
  set sum_i = "$&si"
  alter @m.xdut.{$d}.msky130_fd_pr__nfet_01v8_lvt[delvto] = $d0
end

* nfet_03v3_nvt, A = 6 mV um, scaled by 1.37 in the kit
foreach d xkd1 xkd2 xkr1 xkr2 xki1 xki2
  let w = @m.xdut.{$d}.msky130_fd_pr__nfet_03v3_nvt[w]*1e6
  let l = @m.xdut.{$d}.msky130_fd_pr__nfet_03v3_nvt[l]*1e6
  let sigma = 8.22m/sqrt(w*l)
  set sg = "$&sigma"
  let d0v = @m.xdut.{$d}.msky130_fd_pr__nfet_03v3_nvt[delvto]
  set d0 = "$&d0v"
  alter @m.xdut.{$d}.msky130_fd_pr__nfet_03v3_nvt[delvto] = $d0 + $sg
  op
  let dr = (i(Vr) - $r0)*1e9
  let di = (i(Vi) - $i0)*1e9
  echo "split $d sigma_v $sg r_na $&dr iout_na $&di"
  let sr = $sum_r + dr*dr
  let si = $sum_i + di*di
  set sum_r = "$&sr"
  set sum_i = "$&si"
  alter @m.xdut.{$d}.msky130_fd_pr__nfet_03v3_nvt[delvto] = $d0
end

* pfet_01v8, A = 5.856 mV um
foreach d xmb1 xmb2 xmb3 xmb4 xms1 xms2 xmsr1 xmsr2 xmsi1 xmsi2 xmt1a xmt1b xmt2a xmt2b xmt3a xmt3b xmt4a xmt4b xmt5a xmt5b xmt6a xmt6b xmc1a xmc1b xmc2a xmc2b xmc3a xmc3b xmc4a xmc4b xmc5a xmc5b xmc6a xmc6b xmcc xmcd
  let w = @m.xdut.{$d}.msky130_fd_pr__pfet_01v8[w]*1e6
  let l = @m.xdut.{$d}.msky130_fd_pr__pfet_01v8[l]*1e6
  let sigma = 5.856m/sqrt(w*l)
  set sg = "$&sigma"
  let d0v = @m.xdut.{$d}.msky130_fd_pr__pfet_01v8[delvto]
  set d0 = "$&d0v"
  alter @m.xdut.{$d}.msky130_fd_pr__pfet_01v8[delvto] = $d0 + $sg
  op
  let dr = (i(Vr) - $r0)*1e9
  let di = (i(Vi) - $i0)*1e9
  echo "split $d sigma_v $sg r_na $&dr iout_na $&di"
  let sr = $sum_r + dr*dr
  let si = $sum_i + di*di
  set sum_r = "$&sr"
  set sum_i = "$&si"
  alter @m.xdut.{$d}.msky130_fd_pr__pfet_01v8[delvto] = $d0
end

* res_high_po bodies, 2.06 % um over sqrt(w l)
foreach d xrd1 xrd2 xrr1 xrr2 xri1 xri2
  let rbv = @r.xdut.{$d}.rbody[resistance]
  set rb = "$&rbv"
  alter @r.xdut.{$d}.rbody[resistance] = $rb*(1 + 0.0206/sqrt(0.6*145))
  op
  let dr = (i(Vr) - $r0)*1e9
  let di = (i(Vi) - $i0)*1e9
  echo "split $d r_na $&dr iout_na $&di"
  let sr = $sum_r + dr*dr
  let si = $sum_i + di*di
  set sum_r = "$&sr"
  set sum_i = "$&si"
  alter @r.xdut.{$d}.rbody[resistance] = $rb
end

let sigma_r_na = sqrt($sum_r)
let sigma_iout_na = sqrt($sum_i)
let r_net_na = $r0*1e9
let iout_ua = -$i0*1e6
print sigma_r_na sigma_iout_na r_net_na iout_ua
.endc
.end
