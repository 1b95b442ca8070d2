droop: held full-scale peak from 2 to 22 us after the shaped peak
.param ileak=5p
.include frontend.spice

* rst at the start puts the stretcher in its idle state whatever the operating point chose.
Vrst rst_src 0 pwl(0 {vddd} 0.5u {vddd} 0.501u 0)
Rrst rst_src rst 1k

Xph1 in photon q=8400 t0=2u

.control
op
let anode_pa = -i(vanode)*1e12
print anode_pa
* GLOBAL THRESHOLD
* The threshold DAC is set 150 e- above the baseline of the operating point, as after a baseline
* measurement on the chip, so the trim code stays at mid-scale at every corner.
let vth_cal = v(xdut.sh) + 150*50u
alter @vth[dc] = $&vth_cal
tran 5n 27u 0 5n

* PEAK TIME
* The shaped peak is flat to 10 uV for about 7 ns, which is the timing error taken here.
meas tran sh_peak max v(xdut.sh) from=2u to=5u
let level = sh_peak - 1e-5
meas tran t_peak when v(xdut.sh)=$&level fall=1

* HELD VALUE
* A pulse that is never flagged fails the measure of t_flag, which voids the run.
let half = v(vddd)[0]/2
meas tran t_flag when v(peak)=$&half rise=1
* The read-back output settles about 1.3 us after the shaped peak of a full-scale pulse at
* 60 C, so the 20 us window starts 2 us after the peak.
let t_start = t_peak + 2u
let t_end = t_peak + 22u
meas tran held_start find v(xdut.hold) at=$&t_start
meas tran held_end find v(xdut.hold) at=$&t_end
let base = v(vbl)[0]
let held_ratio = (held_start - base)/(sh_peak - base)
let flag_delay_us = (t_flag - t_peak)*1e6
let droop_pct = abs(held_end - held_start)/0.42*100
print droop_pct held_ratio flag_delay_us
.endc
.end
