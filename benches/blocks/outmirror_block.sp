* outmirror block: copy currents, systematic offset at r, step settling
.param cm_w=4

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
XMBD ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Iref iref 0 1u
Vrr vrr 0 {vdd-0.55}
Vmid mid 0 {vdd/2}

* r and iout held through 10 kOhm, currents read at the holding sources
XRR vrr r 0 sky130_fd_pr__res_high_po w=0.6 l=18
XRI mid iout 0 sky130_fd_pr__res_high_po w=0.6 l=18

* m: CDS current from the memory side, 1 uA, then 0, 2 uA, 0
* In the read phase m carries only the memory's cascode drains, its switch and clamp, and wire, about 34 fF
* (cm_w=4). The storage capacitor sits behind the open sample switch and is not on m.
Im vdd m pwl(0 1u 300n 1u 302n 0 700n 0 702n 2u 1100n 2u 1102n 0)
XCM m 0 sky130_fd_pr__cap_mim_m3_1 w={cm_w} l={cm_w}

XDUT m vdd iref r iout ibias vdd 0 outmirror

.tran 0.2n 1500n
.save v(m) i(Vrr) i(Vmid)

* held values at 1 uA, iref 1 uA
.meas tran iout_ua find par('-i(Vmid)*1e6') at=295n
.meas tran r_net_na find par('i(Vrr)*1e9') at=295n
.meas tran iout_minus_r_na param='iout_ua*1e3-(1e3-r_net_na)'
.meas tran iout_zero_na find par('-i(Vmid)*1e9') at=695n
.meas tran iout_full_ua find par('-i(Vmid)*1e6') at=1095n
.meas tran vm_full_v find v(m) at=1095n

* 0 to 2 uA and back, each step where rd closes in slot 7: time constant and the mean error over
* integration slots 13 and 14
* Time constants are step-response areas (Elmore), so no crossing level has to be guessed.
.meas tran area_up integ par('-i(Vmid)') from=700n to=1100n
.meas tran area_dn integ par('-i(Vmid)') from=1100n to=1500n
.meas tran tau_up_ns param='(400n-1n-(area_up-iout_zero_na*1e-9*400n)/(iout_full_ua*1e-6-iout_zero_na*1e-9))*1e9'
.meas tran tau_dn_ns param='((area_dn-iout_zero_na*1e-9*400n)/(iout_full_ua*1e-6-iout_zero_na*1e-9)-1n)*1e9'
.meas tran up_avg avg par('-i(Vmid)*1e9') from=794n to=825n
.meas tran dn_avg avg par('-i(Vmid)*1e9') from=1194n to=1225n
.meas tran dn_final find par('-i(Vmid)*1e9') at=1495n
.meas tran err_up_na param='up_avg-iout_full_ua*1e3'
.meas tran err_dn_na param='dn_avg-dn_final'

.end
