* DETECTOR MODEL
* The diode's saturation current is the leakage itself. EG and XTI are zero so it does
* not follow temperature, and the floor keeps IS legal at ileak = 0.
.subckt detector anode ileak=5p
Cdet anode 0 40f
Ddet 0 anode ddet
.model ddet d is={max(ileak, 1e-21)} eg=0 xti=0 n=1 cjo=0 rs=0
.ends detector

* CHARGE PULSE
* Electrons arriving at the anode pull current out of the CSA input for 10 ns.
.subckt photon anode q=1616 t0=1u
Iph anode 0 pulse(0 {q*1.602177e-19/10n} {t0} 1n 1n 9n 1)
.ends photon
