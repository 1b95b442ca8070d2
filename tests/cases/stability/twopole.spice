* Ideal two-pole amplifier for the loop-gain tests: 60 dB, poles at 100 Hz and 1 MHz, 1 kohm out.
.subckt twopole inp inn out
Eg x 0 inp inn 1000
Rp1 x y 1k
Cp1 y 0 1.5915u
Eb z 0 y 0 1
Rp2 z w 1k
Cp2 w 0 159.15p
Ew v 0 w 0 1
Ro v out 1k
.ends twopole
