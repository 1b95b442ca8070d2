noise: ENC at the shaper output with 40 fF and 5 pA, from .noise over the gain of a 1616 e- transient
.param ileak=5p

* CSA WITH A METER OF THE FEEDBACK CURRENT
* ngspice keeps the first definition of a subcircuit and ignores the later one in
* cells/csa.spice, so this copy stands in for the product cell in this deck alone.
.subckt csa in out pz tp por vdd vss ib
xamp in out g gset vrep por vdd vss ib csa_amp
xcore incore out pz g gset vrep tp vss csa_core
Vmf in incore 0
.ends csa

.include frontend.spice
* rst is high at the operating point, so the stretcher latches start cleared
Vrst rst_src 0 pwl(0 {vddd} 0.5u {vddd} 0.501u 0)
Rrst rst_src rst 1k
Inoise in 0 dc 0 ac 1
Xph1 in photon q=1616 t0=2u

.control
op
let anode_pa = -i(vanode)*1e12
let vsd_mf_mv = (v(xdut.out) - v(in))*1e3
let mf_pa = -i(v.xdut.xcsa.vmf)*1e12
print anode_pa vsd_mf_mv mf_pa
* The summary count makes ngspice keep each device's integrated noise.
noise v(xdut.sh) inoise dec 20 10 100Meg 1000
setplot noise2
print all > noise_parts.txt
tran 10n 8u 0 20n
set wr_singlescale
set wr_vecnames
wrdata noise_gain.txt v(xdut.sh)
.endc
.end
