startup: supply ramp, power-on sequence, readiness and one photon after it
.include ../cells/channel.spice
.include detector.spice
.include nodesets.spice
.param ileak=0
.param tramp=1u
.param vbl_level=0.25
.param vth_level={vbl_level + 150*50u}
.param photon_at={tramp + 1.1m}
.option gmin=1e-15 abstol=1e-14
.option method=gear

* SUPPLIES
* The dc values serve the operating point at full supply and are zeroed before the ramp. The
* DACs for vbl and vth are fractions of the supply, so they come up with it.
Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vddd vddd 0 dc {vddd} pwl(0 0 {tramp} {vddd})
Vss vss 0 0
Vrampend ramp_end 0 {tramp} $ read back by the post script
Vphotonat photon_at 0 {photon_at}
Ebl vbl_src 0 vdd 0 {vbl_level/vdd}
Rbl vbl_src vbl 10k
Eth vth_src 0 vdd 0 {vth_level/vdd}
Rth vth_src vth 10k

* DIGITAL INPUTS
* rst clears the stretcher's latches, left in any state by the ramp, 5 us before the photon.
Vrst rst_src 0 pwl(0 0 {photon_at - 6u} 0 {photon_at - 5.999u} {vddd} {photon_at - 5.5u} {vddd} {photon_at - 5.499u} 0)
Rrst rst_src rst 1k
Rsel sel vddd 1k
Rprobe probe 0 1k
Rt3 trim3 vddd 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k
Rten test_en 0 1k
Rtin test_in 0 1k

* DETECTOR AND CHANNEL
Vanode anode in 0
Xdet anode detector ileak={ileak}
Xph1 in photon q=1616 t0={photon_at}
xdut in bus hit peak rst trim0 trim1 trim2 trim3 sel probe test_en test_in vth vbl vdd vddd vss channel
Cbus bus 0 1p
Chit hit 0 10f
Cpeak peak 0 10f

* TIME STEP
* The millisecond of settling is stepped at up to 2 us. A 20 MHz tone on a bench capacitor from
* 7 us before the photon holds the step near 5 ns, as the stretcher logic needs.
Vpace pace 0 dc 0 sin(0 1 20Meg {photon_at - 7u})
Cpace pace 0 1p

* Every source starts at 0, so the transient's own operating point is the discharged circuit.
.tran 0.5u {photon_at + 10u} 0 2u

.control
* SETTLED POINT
* The operating point at full supply, from the node sets that every bench uses, is where the
* ramp must end. The post script reads its values from these lines.
op
let anode_pa = -i(vanode)*1e12
let core_op_v = v(xdut.xbias.nr)
let in_op_v = v(in)
let sh_op_v = v(xdut.sh)
print anode_pa core_op_v in_op_v sh_op_v

* GLOBAL THRESHOLD
* As in the chain bench, vth is set 150 e- above the baseline of the operating point.
let vth_gain = (v(xdut.sh) + 150*50u)/v(vdd)
alter @eth[gain] = $&vth_gain
alter @vdd[dc] = 0
alter @vddd[dc] = 0

* RAMP
save v(vdd) v(in) v(xdut.sh) v(xdut.por) v(xdut.xshaper.fast) v(xdut.xshaper.out1) v(xdut.xcsa.g)
+ v(xdut.hold) v(hit) v(peak) v(rst) v(ramp_end) v(photon_at) v(xdut.xbias.nr)
+ v(xdut.ib_csa) v(xdut.ib_shaper) v(xdut.ib_disc) v(xdut.ib_tdac) v(xdut.ib_stretcher) v(xdut.ib_buffer)
run
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd) v(in) v(xdut.sh) v(xdut.por) v(xdut.xshaper.fast) v(xdut.xshaper.out1) v(xdut.xcsa.g)
+ v(xdut.hold) v(hit) v(peak) v(rst) v(ramp_end) v(photon_at) v(xdut.xbias.nr)
+ v(xdut.ib_csa) v(xdut.ib_shaper) v(xdut.ib_disc) v(xdut.ib_tdac) v(xdut.ib_stretcher) v(xdut.ib_buffer)
.endc
.end
