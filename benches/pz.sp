pz: undershoot after 8400 e- at one leakage
.param ileak=5p
.include frontend.spice
* rst is high at the operating point, so the stretcher latches start cleared
Vrst rst_src 0 pwl(0 {vddd} 0.5u {vddd} 0.501u 0)
Rrst rst_src rst 1k
Xph1 in photon q=8400 t0=2u

.control
op
let anode_pa = -i(vanode)*1e12
print anode_pa
tran 10n 34u 0 50n
set wr_singlescale
set wr_vecnames
wrdata pz.txt v(xdut.sh)
.endc
.end
