rc: stage-1 time constant of the shaper from the kit's resistor and MIM at the corner
* The same devices as XR1 and XC1 of the shaper, and a 2.85 um wide resistor of the same value,
* whose width takes the poly line width out of the spread.
Vr r 0 {vdd}
XR1 r 0 0 sky130_fd_pr__res_high_po_0p35 l=1408
Vw w 0 {vdd}
XRw w 0 0 sky130_fd_pr__res_high_po_2p85 l=12250
Vc c 0 dc {vddd/2} ac 1
XC1 c 0 sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5

.control
op
let r1_mohm = v(r)/(-i(vr))*1e-6
let wide_mohm = v(w)/(-i(vw))*1e-6
print r1_mohm
print wide_mohm
ac lin 1 1meg 1meg
let c1_pf = abs(imag(-i(vc)))/(2*pi*1e6)*1e12
let tau_us = op1.r1_mohm*c1_pf
let tau_wide_us = op1.wide_mohm*c1_pf
print c1_pf
print tau_us
print tau_wide_us
.endc
.end
