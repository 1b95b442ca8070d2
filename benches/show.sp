show: one 1616 e- photon through every stage, and a reset
.param ileak=5p
.include frontend.spice
Vrst rst_src 0 pwl(0 {vddd} 1u {vddd} 1.001u 0 10u 0 10.001u {vddd} 10.5u {vddd} 10.501u 0)
Rrst rst_src rst 1k
Xph1 in photon q=1616 t0=2u

.control
op
let anode_pa = -i(vanode)*1e12
print anode_pa
* GLOBAL THRESHOLD
* The threshold DAC is set 150 e- above the baseline of the operating point, as after a baseline
* measurement on the chip, so the trim code stays at mid-scale at every corner.
let vth_cal = v(xdut.sh) + 150*50u
alter @vth[dc] = $&vth_cal
tran 5n 14u 0 5n
meas tran csa_step pp v(xdut.out) from=1.5u to=2.5u
meas tran stage1_dip pp v(xdut.xshaper.out1) from=1.5u to=4u
let csa_step_mv = csa_step*1e3
let stage1_dip_mv = stage1_dip*1e3
print csa_step_mv stage1_dip_mv
set wr_singlescale
set wr_vecnames
wrdata show.txt v(in) v(xdut.out) v(xdut.xshaper.out1) v(xdut.sh) v(xdut.hold) v(bus) v(hit) v(peak) v(rst)
.endc
.end
