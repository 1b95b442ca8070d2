power: supply current of the idle channel at the end of a quiet transient
.param ileak=5p
.include frontend.spice
* rst is high at the operating point, so the stretcher latches start cleared
Vrst rst_src 0 pwl(0 {vddd} 0.5u {vddd} 0.501u 0)
Rrst rst_src rst 1k

.control
tran 20n 20u 0 100n
let pdd = -v(vdd)*i(vdd)*1e6
let pddd = -v(vddd)*i(vddd)*1e6
meas tran analog_uw avg pdd from=15u to=20u
meas tran digital_uw avg pddd from=15u to=20u
let total_uw = analog_uw + digital_uw
print total_uw
.endc
.end
