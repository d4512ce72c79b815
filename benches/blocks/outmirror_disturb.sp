* outmirror disturb: iout in slots 13 to 15 with r free, against twins with r held
* Each pixel is one 16-slot cycle. rd closes at slot 7 and opens at the next cycle's slot 0, and
* the CDS current steps with it. While rd is open the memory holds m near its sampling level, here
* 0.7 V through 10 kOhm. Twin a has rrst released in slots 13 to 15 and the strobe in slot 15, twin b
* has rrst held, so a less b is what r's motion does to iout. Twins c and d hold full scale and dark
* with rd closed, and give those pixels' final values.
.param tslot=15.625n tc0=50n cod=0 cr=0

* supply, bias and references
Vdd vdd 0 {vdd}
Ibias vdd ibias 4u
XMBDA ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBDB ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBDC ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBDD ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Irefa irefa 0 1u
Irefb irefb 0 1u
Vrr vrrs 0 {vdd-0.55}
Rvrr vrrs vrr 1k
Bio ios 0 V = v(vdd) - 0.55
Ria ios ioa_m 1k
Via ioa_m iouta 0
Rib ios iob_m 1k
Vib iob_m ioutb 0
Ric ios ioc_m 1k
Vic ioc_m ioutc 0
Rid ios iod_m 1k
Vid iod_m ioutd 0

* CDS current per pixel: threshold, 60 nA above, 60 nA below, full scale, dark, threshold
.func on(k) {tc0 + (16*k + 7)*tslot}
.func off(k) {tc0 + (16*k + 16)*tslot}
Ima vdd ma pwl(0 0 {on(0)} 0 {on(0)+1n} 1.0u {off(0)} 1.0u {off(0)+1n} 0
+ {on(1)} 0 {on(1)+1n} 1.06u {off(1)} 1.06u {off(1)+1n} 0
+ {on(2)} 0 {on(2)+1n} 0.94u {off(2)} 0.94u {off(2)+1n} 0
+ {on(3)} 0 {on(3)+1n} 2.0u {off(3)} 2.0u {off(3)+1n} 0
+ {on(4)} 0 {on(4)+1n} 0 {off(4)} 0 {off(4)+1n} 0
+ {on(5)} 0 {on(5)+1n} 1.0u {off(5)} 1.0u {off(5)+1n} 0)
Imb vdd mb pwl(0 0 {on(0)} 0 {on(0)+1n} 1.0u {off(0)} 1.0u {off(0)+1n} 0
+ {on(1)} 0 {on(1)+1n} 1.06u {off(1)} 1.06u {off(1)+1n} 0
+ {on(2)} 0 {on(2)+1n} 0.94u {off(2)} 0.94u {off(2)+1n} 0
+ {on(3)} 0 {on(3)+1n} 2.0u {off(3)} 2.0u {off(3)+1n} 0
+ {on(4)} 0 {on(4)+1n} 0 {off(4)} 0 {off(4)+1n} 0
+ {on(5)} 0 {on(5)+1n} 1.0u {off(5)} 1.0u {off(5)+1n} 0)
* twins c and d hold full scale and dark, their iout is the final value of those pixels
Imc vdd mc 2u
* md is left open, so twin d reads dark
* m carries the memory's cascode drains and clamp with the wire, about 34 fF, plus 20 fF of layout
Cma ma 0 54f
Cmb mb 0 54f
Bhma ma 0 I = (1 - v(rd)/v(vdd))*(v(ma) - 0.7)*1e-4
Bhmb mb 0 I = (1 - v(rd)/v(vdd))*(v(mb) - 0.7)*1e-4
* layout wiring on od, r and rp
Coda xa.od 0 {cod}
Codb xb.od 0 {cod}
Cra ra 0 {cr}
Crb rb 0 {cr}
Crpa xla.rp 0 {cr}
Crpb xlb.rp 0 {cr}

* phases through kit buffers
.func rel(k) {tc0 + (16*k + 13)*tslot}
.func stb(k) {tc0 + (16*k + 15)*tslot}
.func end(k) {tc0 + (16*k + 16)*tslot}
Vrrst rrst_in 0 pwl(0 {vdd} {rel(0)} {vdd} {rel(0)+0.1n} 0 {end(0)} 0 {end(0)+0.1n} {vdd}
+ {rel(1)} {vdd} {rel(1)+0.1n} 0 {end(1)} 0 {end(1)+0.1n} {vdd}
+ {rel(2)} {vdd} {rel(2)+0.1n} 0 {end(2)} 0 {end(2)+0.1n} {vdd}
+ {rel(3)} {vdd} {rel(3)+0.1n} 0 {end(3)} 0 {end(3)+0.1n} {vdd}
+ {rel(4)} {vdd} {rel(4)+0.1n} 0 {end(4)} 0 {end(4)+0.1n} {vdd}
+ {rel(5)} {vdd} {rel(5)+0.1n} 0 {end(5)} 0 {end(5)+0.1n} {vdd})
Vstb strobe_in 0 pwl(0 0 {stb(0)} 0 {stb(0)+0.1n} {vdd} {end(0)} {vdd} {end(0)+0.1n} 0
+ {stb(1)} 0 {stb(1)+0.1n} {vdd} {end(1)} {vdd} {end(1)+0.1n} 0
+ {stb(2)} 0 {stb(2)+0.1n} {vdd} {end(2)} {vdd} {end(2)+0.1n} 0
+ {stb(3)} 0 {stb(3)+0.1n} {vdd} {end(3)} {vdd} {end(3)+0.1n} 0
+ {stb(4)} 0 {stb(4)+0.1n} {vdd} {end(4)} {vdd} {end(4)+0.1n} 0
+ {stb(5)} 0 {stb(5)+0.1n} {vdd} {end(5)} {vdd} {end(5)+0.1n} 0)
Vrd rd_in 0 pwl(0 0 {on(0)} 0 {on(0)+0.1n} {vdd} {off(0)} {vdd} {off(0)+0.1n} 0
+ {on(1)} 0 {on(1)+0.1n} {vdd} {off(1)} {vdd} {off(1)+0.1n} 0
+ {on(2)} 0 {on(2)+0.1n} {vdd} {off(2)} {vdd} {off(2)+0.1n} 0
+ {on(3)} 0 {on(3)+0.1n} {vdd} {off(3)} {vdd} {off(3)+0.1n} 0
+ {on(4)} 0 {on(4)+0.1n} {vdd} {off(4)} {vdd} {off(4)+0.1n} 0
+ {on(5)} 0 {on(5)+0.1n} {vdd} {off(5)} {vdd} {off(5)+0.1n} 0)
XBD rd_in 0 0 vdd vdd rd sky130_fd_sc_hd__buf_1
Vrdc rdc 0 {vdd}
XBR rrst_in 0 0 vdd vdd rrst sky130_fd_sc_hd__buf_2
XBS strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
XBQA qa 0 0 vdd vdd qla sky130_fd_sc_hd__buf_1
XBQB qb 0 0 vdd vdd qlb sky130_fd_sc_hd__buf_1

Xa ma rd irefa ra iouta ibias vdd 0 outmirror
Xla ra vrr rrst strobe qa vdd 0 latch
Xb mb rd irefb rb ioutb ibias vdd 0 outmirror
Xlb rb vrr vdd strobe qb vdd 0 latch
Xc mc rdc irefc rc ioutc ibias vdd 0 outmirror
Xlc rc vrr vdd strobe qc vdd 0 latch
Irefc irefc 0 1u
Coddc xc.od 0 {cod}
Crc rc 0 {cr}
Crpc xlc.rp 0 {cr}
Xd md rdc irefd rd0 ioutd ibias vdd 0 outmirror
Xld rd0 vrr vdd strobe qd vdd 0 latch
Irefd irefd 0 1u
Coddd xd.od 0 {cod}
Crd rd0 0 {cr}
Crpd xld.rp 0 {cr}

.control
set num_threads=1
save i(Via) i(Vib) i(Vic) i(Vid) v(ra) v(qa)
tran 0.1n 1.6u 0 0.1n
let ts = 15.625n
let t0 = 50n
let k = 0
let worst = 0
let ok = 1
let expect = vector(6)*0
let expect[1] = 1
let expect[3] = 1
while k < 6
  let ta = t0 + (16*k + 13)*ts
  let tb = t0 + (16*k + 16)*ts
  let tq = t0 + (16*k + 16.5)*ts
  set ta = "$&ta"
  set tb = "$&tb"
  set tq = "$&tq"
  meas tran ia avg i(Via) from=$ta to=$tb
  meas tran ib avg i(Vib) from=$ta to=$tb
  meas tran rmin min v(ra) from=$ta to=$tb
  meas tran rmax max v(ra) from=$ta to=$tb
  meas tran qv find v(qa) at=$tq
  let d = (ia - ib)*1e9
  let iw = -ib*1e9
  echo "pixel $&k iout_na $&iw disturb_na $&d r_min $&rmin r_max $&rmax q $&qv"
  if abs(d) gt worst
    let worst = abs(d)
  end
  * pixels 0 and 5 sit at threshold and are not judged
  if k gt 0
    if k lt 5
      let ok = ok*((qv gt 0.8) eq expect[k])
    end
  end
  let k = k + 1
end
* full-scale and dark pixels against twins c and d
let ta = t0 + (16*3 + 13)*ts
let tb = t0 + (16*3 + 16)*ts
set ta = "$&ta"
set tb = "$&tb"
meas tran fa avg i(Via) from=$ta to=$tb
meas tran fb avg i(Vib) from=$ta to=$tb
meas tran fc avg i(Vic) from=$ta to=$tb
let settle_full = (fa - fc)*1e9
let settle_full_held = (fb - fc)*1e9
let ta = t0 + (16*4 + 13)*ts
let tb = t0 + (16*4 + 16)*ts
set ta = "$&ta"
set tb = "$&tb"
meas tran da avg i(Via) from=$ta to=$tb
meas tran dd avg i(Vid) from=$ta to=$tb
let settle_dark = (da - dd)*1e9
echo "settle_dark_na = $&settle_dark"
echo "settle_full_na = $&settle_full"
echo "settle_full_held_na = $&settle_full_held"
echo "disturb_na = $&worst"
echo "decide_ok = $&ok"
.endc
.end
