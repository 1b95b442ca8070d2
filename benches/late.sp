late: a 274 e- photon 2 ms after rst, with the hold node left alone between them
.param ileak=5p
.include frontend.spice
Vrst rst_src 0 pwl(0 0 5u 0 5.001u {vddd} 5.5u {vddd} 5.501u 0)
Rrst rst_src rst 1k
Xph1 in photon q=274 t0=2.005m

* TIME STEP
* A 5 MHz tone on a bench capacitor from 2.004 ms holds the step near 20 ns around the photon,
* as the stretcher logic needs, without stepping the quiet 2 ms that finely.
Vpace pace 0 dc 0 sin(0 1 5Meg 2.004m)
Cpace pace 0 1p

.control
op
let anode_pa = -i(vanode)*1e12
print anode_pa
* GLOBAL THRESHOLD
* The threshold DAC is set 150 e- above the baseline of the operating point, as after a baseline
* measurement on the chip, so the trim code stays at mid-scale at every corner.
let vth_cal = v(xdut.sh) + 150*50u
alter @vth[dc] = $&vth_cal
tran 50n 2.015m 1.995m 1u
set wr_singlescale
set wr_vecnames
wrdata late.txt v(xdut.sh) v(xdut.hold) v(hit) v(peak) v(vbl)
.endc
.end
