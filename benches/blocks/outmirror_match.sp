* outmirror match: iout and the net current at r at 1 uA of CDS and 1 uA of iref, operating point only
* The split scales each device's kit sigma A/sqrt(W L) by its degenerated or plain transconductance.
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
XMBD ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Iref iref 0 1u
Vr r 0 {vdd-0.55}
Vi iout 0 {vdd-0.55}
Im vdd m 1u
Vrd rd 0 {vdd}
XDUT m rd iref r iout ibias vdd 0 outmirror

.control
set num_threads=1
op
let iout = i(Vi)*1e9
let rnet = -i(Vr)*1e9
echo "iout_na = $&iout"
echo "r_net_na = $&rnet"

* unit: gm over 1 + gm R, with R read from the source node
let gu = @m.xdut.xmd1.msky130_fd_pr__nfet_01v8[gm]
let iu = @m.xdut.xmd1.msky130_fd_pr__nfet_01v8[id]
let ru = v(xdut.sd)/iu
let gunit = gu/(1 + gu*ru)
let unit_na = gunit*3.356e-3/sqrt(1.4*2)*1e9
let gp = @m.xdut.xms1.msky130_fd_pr__pfet_01v8[gm]
let pfet_na = gp*5.856e-3/sqrt(2*20)*1e9
echo "unit_sigma_na = $&unit_na"
echo "standing_sigma_na = $&pfet_na"
.endc
.end
