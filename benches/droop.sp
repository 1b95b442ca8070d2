droop: held full-scale peak from 1 to 21 us after the shaped peak
.include ../cells/channel.spice
.include detector.spice
.param ileak=5p
.param vbl_level=0.25
.param vth_level={vbl_level + 150*50u}
.option gmin=1e-15
* Trapezoidal integration rings on the logic nodes at a 20 ns step and fakes a drop of the
* hold node when the stretcher latches, so the deck integrates with gear.
.option method=gear

* SUPPLIES AND LEVELS
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vss vss 0 0
Vbl vbl_src 0 {vbl_level}
Rbl vbl_src vbl 10k
Vth vth_src 0 {vth_level}
Rth vth_src vth 10k

* DIGITAL INPUTS
* rst at the start puts the stretcher in its idle state whatever the operating point chose.
Vrst rst_src 0 pwl(0 {vddd} 0.5u {vddd} 0.501u 0)
Rrst rst_src rst 1k
Vsel sel_src 0 {vddd}
Rsel sel_src sel 1k
Vprobe probe_src 0 0
Rprobe probe_src probe 1k
Vt3 t3_src 0 {vddd}
Rt3 t3_src trim3 1k
Vt2 t2_src 0 0
Rt2 t2_src trim2 1k
Vt1 t1_src 0 0
Rt1 t1_src trim1 1k
Vt0 t0_src 0 0
Rt0 t0_src trim0 1k

* DETECTOR AND CHANNEL
Vanode anode in 0
Xdet anode detector ileak={ileak}
Xph1 in photon q=8400 t0=2u
xdut in bus hit peak rst trim0 trim1 trim2 trim3 sel probe vth vbl vdd vddd vss channel
Cbus bus 0 1p
Chit hit 0 10f
Cpeak peak 0 10f

.control
op
let anode_pa = -i(vanode)*1e12
print anode_pa
tran 5n 26u 0 20n

* PEAK TIME
* The shaped peak is flat to 10 uV for about 7 ns, which is the timing error taken here.
meas tran sh_peak max v(xdut.sh) from=2u to=5u
let level = sh_peak - 1e-5
meas tran t_peak when v(xdut.sh)=$&level fall=1

* HELD VALUE
* A pulse that is never flagged fails the measure of t_flag, which voids the run.
let half = v(vddd)[0]/2
meas tran t_flag when v(peak)=$&half rise=1
let t_start = t_peak + 1u
let t_end = t_peak + 21u
meas tran held_start find v(xdut.hold) at=$&t_start
meas tran held_end find v(xdut.hold) at=$&t_end
let base = v(vbl)[0]
let held_ratio = (held_start - base)/(sh_peak - base)
let flag_delay_us = (t_flag - t_peak)*1e6
let droop_pct = abs(held_end - held_start)/0.42*100
print droop_pct held_ratio flag_delay_us
.endc
.end
