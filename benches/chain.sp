chain: the whole channel at one corner, pulses of 1616, 274, 8400 and a pile-up pair
.param ileak=5p
.include frontend.spice

* rst first clears the latches, whose state the operating point leaves open, then follows the
* 1616 e- pulse, the 274 e- pulse, falls inside the 8400 e- time over threshold and ends the run.
Vrst rst_src 0 pwl(0 0 0.5u 0 0.501u {vddd} 1u {vddd} 1.001u 0 11u 0 11.001u {vddd} 11.5u {vddd} 11.501u 0
+ 20u 0 20.001u {vddd} 20.5u {vddd} 20.501u 0 27.5u 0 27.501u {vddd} 28u {vddd} 28.001u 0 38u 0 38.001u {vddd} 38.5u {vddd} 38.501u 0)
Rrst rst_src rst 1k

Xph1 in photon q=1616 t0=2u
Xph2 in photon q=274 t0=14u
Xph3 in photon q=8400 t0=24u
Xph4 in photon q=1616 t0=42u
Xph5 in photon q=1616 t0=43.5u

.control
op
let anode_pa = -i(vanode)*1e12
print anode_pa
* GLOBAL THRESHOLD
* The threshold DAC is set 150 e- above the baseline of the operating point, as after a baseline
* measurement on the chip, so the trim code stays at mid-scale at every corner.
let vth_cal = v(xdut.sh) + 150*50u
alter @vth[dc] = $&vth_cal
print v(in) v(xdut.out) v(xdut.pz) v(xdut.sh) v(xdut.hold) v(bus) v(xdut.xcsa.g) v(xdut.xshaper.vref2)
tran 5n 48u 0 5n
set wr_singlescale
set wr_vecnames
wrdata chain.txt v(xdut.sh) v(xdut.hold) v(hit) v(peak) v(rst) v(bus) v(vbl)
.endc
.end
