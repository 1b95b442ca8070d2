chain: the whole channel at one corner, pulses of 1616, 274, 8400, a pile-up pair and photons with resets between them
.param ileak=5p
.param tstep=5n
.param tstop=49.2u
.include frontend.spice

* rst first clears the latches, whose state the operating point leaves open, then follows the
* 1616 e- pulse, the 274 e- pulse, falls inside the 8400 e- time over threshold, ends the pile-up
* pair and follows each photon of the last sequence.
Vrst rst_src 0 pwl(0 0 0.5u 0 0.501u {vddd} 1u {vddd} 1.001u 0 11u 0 11.001u {vddd} 11.5u {vddd} 11.501u 0
+ 20u 0 20.001u {vddd} 20.5u {vddd} 20.501u 0 27.5u 0 27.501u {vddd} 28u {vddd} 28.001u 0 38u 0 38.001u {vddd} 38.5u {vddd} 38.501u 0
+ 49u 0 49.001u {vddd} 49.5u {vddd} 49.501u 0 56.5u 0 56.501u {vddd} 57u {vddd} 57.001u 0
+ 63.5u 0 63.501u {vddd} 64u {vddd} 64.001u 0 73.5u 0 73.501u {vddd} 74u {vddd} 74.001u 0
+ 80.5u 0 80.501u {vddd} 81u {vddd} 81.001u 0 87.5u 0 87.501u {vddd} 88u {vddd} 88.001u 0)
Rrst rst_src rst 1k

* BUS READING OF THE SHAPED PEAK
* probe puts sh on the bus through the same follower while the 1616 and 274 e- pulses are shaped,
* so the held value on the bus is compared with the bus reading of the shaped peak. This driver
* meets the grounded 1 kOhm one of the front end, so it swings to twice vddd.
Vshow show_src 0 pwl(0 0 1.5u 0 1.501u {2*vddd} 8u {2*vddd} 8.001u 0 13.5u 0 13.501u {2*vddd} 19u {2*vddd} 19.001u 0)
Rshow show_src probe 1k

Xph1 in photon q=1616 t0=2u
Xph2 in photon q=274 t0=14u
Xph3 in photon q=8400 t0=24u
Xph4 in photon q=1616 t0=42u
Xph5 in photon q=1616 t0=43.5u
Xph6 in photon q=274 t0=51u
Xph7 in photon q=8400 t0=58u
Xph8 in photon q=840 t0=68u
Xph9 in photon q=1616 t0=75u
Xph10 in photon q=274 t0=82u

* STEP AND LENGTH
* The result must not follow the step, so the deck also runs at tstep of 2 and 20 ns. The photon
* sequence after 49 us runs only with tstop = 89u, which keeps the mismatch runs short.
Vtstep tstep_level 0 {tstep}
Vtstop tstop_level 0 {tstop}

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
let max_step = v(tstep_level)
let stop_time = v(tstop_level)
tran 5n $&stop_time 0 $&max_step
set wr_singlescale
set wr_vecnames
wrdata chain.txt v(xdut.sh) v(xdut.hold) v(hit) v(peak) v(rst) v(bus) v(vbl) v(probe)
.endc
.end
