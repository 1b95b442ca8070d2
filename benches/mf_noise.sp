mf_noise: drain noise of one Mf at 5 pA against 2qI
* The kit and the temperature come from benches/mf_noise.py. The gate is found from a DC sweep,
* so the noise runs at the leakage itself and at the VSD asked for.
.param vsd=0.15
Vout out 0 1.3
Vg g 0 dc 0.7 ac 1
Vd d 0 {1.3 - vsd}
Xmf d g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
Hsense sense 0 Vd 1

.control
dc Vg 0.3 1.2 1m
let mf_a = i(vd)
meas dc vgate find v(g) when mf_a=5e-12
alter Vg dc = $&vgate
op
let mf_pa = i(vd)*1e12
print mf_pa
noise v(sense) Vg dec 10 1k 100k
setplot noise1
* 10 points a decade from 1 kHz, so index 10 is 10 kHz
let noise_hz = real(frequency[10])
let in10k_a = onoise_spectrum[10]
print noise_hz in10k_a
.endc
.end
