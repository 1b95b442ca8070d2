* CHANNEL WITH ITS DETECTOR, SUPPLIES AND QUIET INPUTS
* Shared by the benches that fire pulses and leave rst low; the deck sets ileak and the pulses.
.include ../cells/channel.spice
.include detector.spice
.param vbl_level=0.25
.param vth_level={vbl_level + 150*50u}
.option gmin=1e-15 abstol=1e-14
* Trapezoidal integration rings on the logic nodes at a 20 ns step and fakes a drop of the hold
* node when the stretcher latches, so the benches integrate with gear. At a 20 ns step gear in turn
* can leave the arm latch on its balance point, so the benches with stretcher logic step at 5 ns.
.option method=gear

* OPERATING POINT
* The startup bench starts Newton from the same guesses, so its ramp can show that they lead
* to the state a chip reaches.
.include nodesets.spice

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vss vss 0 0
Vbl vbl_src 0 {vbl_level}
Rbl vbl_src vbl 10k
Vth vth_src 0 {vth_level}
Rth vth_src vth 10k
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

* TEST PINS
* test_en low and the plate on vss. The test-mode deck alters both pwl sources.
Vten ten_src 0 pwl(0 0 1 0)
Rten ten_src test_en 1k
Vtin tin_src 0 pwl(0 0 1 0)
Rtin tin_src test_in 1k

Vanode anode in 0
Xdet anode detector ileak={ileak}
xdut in bus hit peak rst trim0 trim1 trim2 trim3 sel probe test_en test_in vth vbl vdd vddd vss channel
Cbus bus 0 1p
Chit hit 0 10f
Cpeak peak 0 10f
