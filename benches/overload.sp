overload: 1616 and 274 e- photons, then 84000 e- (ten times full scale) reset inside its time over threshold, then the same photons again
.param ileak=5p
.include frontend.spice

* RESET SCHEDULE
* rst first clears the latches left open by the operating point. The two reference photons and
* their resets stand at the chain bench's times. The overload is reset 3.5 us after it, as the
* chain bench resets its 8400 e- pulse. Its time over threshold lasts 17 to 24 us, and at ff_hot it
* is two hits about 1.7 us apart, so this reset falls after the overload's flag and before the
* second hit there. The 1616 e- photon comes 50 us after the overload, long after the shaper and
* the stretcher's overload hold-off have recovered, and rst follows each photon at the chain
* bench's distances.
Vrst rst_src 0 pwl(0 0 0.5u 0 0.501u {vddd} 1u {vddd} 1.001u 0 11u 0 11.001u {vddd} 11.5u {vddd} 11.501u 0
+ 20u 0 20.001u {vddd} 20.5u {vddd} 20.501u 0 27.5u 0 27.501u {vddd} 28u {vddd} 28.001u 0
+ 83u 0 83.001u {vddd} 83.5u {vddd} 83.501u 0 95u 0 95.001u {vddd} 95.5u {vddd} 95.501u 0)
Rrst rst_src rst 1k

Xref1 in photon q=1616 t0=2u
Xref2 in photon q=274 t0=14u
Xph1 in photon q=84000 t0=24u
Xph2 in photon q=1616 t0=74u
Xph3 in photon q=274 t0=86u

.control
op
let anode_pa = -i(vanode)*1e12
print anode_pa
* GLOBAL THRESHOLD
* The threshold DAC is set 150 e- above the baseline of the operating point, as in the chain bench.
let vth_cal = v(xdut.sh) + 150*50u
alter @vth[dc] = $&vth_cal
tran 5n 96u 0 5n
set wr_singlescale
set wr_vecnames
wrdata overload.txt v(xdut.sh) v(xdut.hold) v(hit) v(peak) v(rst) v(bus) v(vbl)
.endc
.end
