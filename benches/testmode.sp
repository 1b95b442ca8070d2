testmode: test pulses of 150, 1616 and 8400 e- against detector pulses, the test_en offset at Vt = 0, probe and Ct
.param ileak=5p
.include frontend.spice

* RESETS
* The first clears the latches that the operating point leaves open, each later one follows a pulse.
Vrst rst_src 0 pwl(0 0 0.5u 0 0.501u {vddd} 1u {vddd} 1.001u 0
+ 26u 0 26.001u {vddd} 26.5u {vddd} 26.501u 0 47u 0 47.001u {vddd} 47.5u {vddd} 47.501u 0
+ 71u 0 71.001u {vddd} 71.5u {vddd} 71.501u 0 84u 0 84.001u {vddd} 84.5u {vddd} 84.501u 0
+ 109u 0 109.001u {vddd} 109.5u {vddd} 109.501u 0 122u 0 122.001u {vddd} 122.5u {vddd} 122.501u 0
+ 131.5u 0 131.501u {vddd} 132u {vddd} 132.001u 0)
Rrst rst_src rst 1k

* PROBE
* This driver meets the grounded 1 kOhm one of the front end, so it swings to twice vddd.
Vshow show_src 0 pwl(0 0 123.5u 0 123.501u {2*vddd} 131u {2*vddd} 131.001u 0)
Rshow show_src probe 1k

* PHOTONS
* The CSA output returns from a step only through the leakage, over hundreds of us, so the order
* keeps every reference photon and every rising edge of test_en within about 20 mV of its rest
* level. The 1616 and 8400 e- references follow their own test pulses, whose falling edges have
* just brought the output back. A reference comes at least 12 us after a pulse of its size, whose
* tail would lower it.
Xref1 in photon q=150 t0=21u
Xref2 in photon q=1616 t0=78u
Xref3 in photon q=8400 t0=113u
Xprobe in photon q=1616 t0=125u

* CT AT THIS CORNER
* A second core with every port held but the plate, which ramps at 1 V/us. The current that its
* held input carries is the plate's whole coupling to in, so an extracted core adds its wiring
* to Ct. Gates and sources sit on out, so Mf and Ms are off.
Vctm ctm_src 0 pwl(0 0 0.2u 0 1.2u 1)
Rctm ctm_src ctm 1k
Vcin cin 0 1.2
Vcout cout 0 1.35
Vcpz cpz 0 1.2
xct cin cout cpz cout cout cout ctm vss csa_core

.control
op
let anode_pa = -i(vanode)*1e12
print anode_pa
* GLOBAL THRESHOLD
* The threshold DAC is set 150 e- above the baseline of the operating point, as after a baseline
* measurement on the chip, so the trim code stays at mid-scale at every corner.
let vth_cal = v(xdut.sh) + 150*50u
alter @vth[dc] = $&vth_cal
let level = v(vddd)

* TEST PULSES
* test_en pulses of 15 us at Vt = 0, 8.0, 86 and 449 mV. test_in moves only while test_en is
* low, so each charge is fired by a falling edge. The rising edge leaves the CSA output Ct*Vt/Cf
* low, and it is still there 15 us later, so the falling edge fires from there. sh is back on its
* baseline well before, because the pole-zero network cancels the slow return of the output.
alter @vten[pwl] = [ 0 0 2u 0 2.002u $&level 17u $&level 17.002u 0 27u 0 27.002u $&level 42u $&level 42.002u 0 50u 0 50.002u $&level 65u $&level 65.002u 0 85u 0 85.002u $&level 100u $&level 100.002u 0 ]
alter @vtin[pwl] = [ 0 0 25u 0 25.002u 8.0m 48u 8.0m 48.002u 86m 83u 86m 83.002u 449m ]

save v(xdut.sh) v(xdut.out) v(bus) v(hit) v(peak) v(rst) v(probe) v(test_en) v(test_in) v(ctm) i(vcin)
tran 5n 132.1u 0 5n
set wr_singlescale
set wr_vecnames
wrdata testmode.txt v(xdut.sh) v(xdut.out) v(bus) v(hit) v(peak) v(rst) v(probe) v(test_en) v(test_in) v(ctm) i(vcin)
.endc
.end
