pz: undershoot after 8400 e- at one leakage
.param ileak=5p
.include frontend.spice
* The common gate of the standard-VT reset devices sits 0.3 to 0.6 V under the input, far below
* the shared guess, from which Newton found a wrong state (gate at 0.09 V) at ff_hot -20 C.
.nodeset v(xdut.xcsa.g)={in_guess - 0.7}
Vrst rst_src 0 0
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
