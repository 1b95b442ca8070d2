linearity: held peak on the bus from 840 to 8400 e- in six steps, best-fit line
.param ileak=5p
.include frontend.spice

* rst at the start sets the stretcher idle, then clears it 7 us after each shaped peak.
Vrst rst_src 0 pwl(0 {vddd} 0.5u {vddd} 0.501u 0 11u 0 11.001u {vddd} 11.5u {vddd} 11.501u 0 31u 0
+ 31.001u {vddd} 31.5u {vddd} 31.501u 0 51u 0 51.001u {vddd} 51.5u {vddd} 51.501u 0 71u 0
+ 71.001u {vddd} 71.5u {vddd} 71.501u 0 91u 0 91.001u {vddd} 91.5u {vddd} 91.501u 0 111u 0
+ 111.001u {vddd} 111.5u {vddd} 111.501u 0)
Rrst rst_src rst 1k

Xph1 in photon q=840 t0=2u
Xph2 in photon q=2352 t0=22u
Xph3 in photon q=3864 t0=42u
Xph4 in photon q=5376 t0=62u
Xph5 in photon q=6888 t0=82u
Xph6 in photon q=8400 t0=102u

.control
op
let anode_pa = -i(vanode)*1e12
print anode_pa
* GLOBAL THRESHOLD
* The threshold DAC is set 150 e- above the baseline of the operating point, as after a baseline
* measurement on the chip, so the trim code stays at mid-scale at every corner.
let vth_cal = v(xdut.sh) + 150*50u
alter @vth[dc] = $&vth_cal
tran 5n 112u 0 5n

* HELD VALUES ON THE BUS
meas tran bus0 find v(bus) at=10u
meas tran bus1 find v(bus) at=30u
meas tran bus2 find v(bus) at=50u
meas tran bus3 find v(bus) at=70u
meas tran bus4 find v(bus) at=90u
meas tran bus5 find v(bus) at=110u
meas tran hold_fs_v find v(xdut.hold) at=110u

* BEST-FIT LINE
compose charge values 840 2352 3864 5376 6888 8400
compose level values $&bus0 $&bus1 $&bus2 $&bus3 $&bus4 $&bus5
let charge_mean = mean(charge)
let level_mean = mean(level)
let slope = mean((charge - charge_mean)*(level - level_mean))/mean((charge - charge_mean)^2)
let residual = level - level_mean - slope*(charge - charge_mean)
let inl_pct = vecmax(abs(residual))/(slope*8400)*100
let gain_uv_e = slope*1e6
let bus_fs_v = bus5
print inl_pct gain_uv_e hold_fs_v bus_fs_v
.endc
.end
