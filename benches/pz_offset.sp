pz_offset: undershoot after 8400 e- at 20 pA with 2 mV more on the stage-1 input device
.param ileak=20p
.include frontend.spice
* rst is high at the operating point, so the stretcher latches start cleared
Vrst rst_src 0 pwl(0 {vddd} 0.5u {vddd} 0.501u 0)
Rrst rst_src rst 1k
Xph1 in photon q=8400 t0=2u

.control
* The stage-1 input device is the shaper's reference for the virtual ground, so a threshold shift
* of 2 mV there is the offset between the CSA input and the pole-zero node.
alter @m.xdut.xshaper.xmi1.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0.002
op
let anode_pa = -i(vanode)*1e12
let offset_mv = (v(xdut.pz) - v(in))*1e3
print anode_pa offset_mv
tran 10n 34u 0 50n
set wr_singlescale
set wr_vecnames
wrdata pz.txt v(xdut.sh)
.endc
.end
