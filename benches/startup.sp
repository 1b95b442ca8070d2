startup: supply ramp at 0 pA, bias settling and channel readiness
.include ../cells/channel.spice
.include detector.spice
.param ileak=0
.param tramp=1u
.param vbl_level=0.25
.param vth_level={vbl_level + 150*50u}
.option gmin=1e-15

* SUPPLIES
* The dc values here and on the levels serve the operating point at full supply, and are
* zeroed before the ramp.
Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vddd vddd 0 dc {vddd} pwl(0 0 {tramp} {vddd})
Vss vss 0 0
Vrampend ramp_end 0 {tramp} $ read back, as the control block cannot see parameters

* LEVELS AND DIGITAL INPUTS
* The DACs for vbl and vth come up with the supply, and the inputs tied high follow vddd.
Vbl vbl_src 0 dc {vbl_level} pwl(0 0 {tramp} {vbl_level})
Rbl vbl_src vbl 10k
Vth vth_src 0 dc {vth_level} pwl(0 0 {tramp} {vth_level})
Rth vth_src vth 10k
Rrst rst 0 1k
Rsel sel vddd 1k
Rprobe probe 0 1k
Rt3 trim3 vddd 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k

* DETECTOR AND CHANNEL
Xdet in detector ileak={ileak}
xdut in bus hit peak rst trim0 trim1 trim2 trim3 sel probe vth vbl vdd vddd vss channel
Cbus bus 0 1p
Chit hit 0 10f
Cpeak peak 0 10f

* The reference also has a state with no current, so the operating point at full supply is
* pointed at the running one.
.nodeset v(xdut.xbias.na)=0.55 v(xdut.xbias.ns)=0

* Every source starts at 0, so the transient's own operating point is the discharged circuit.
* With vbl and vth already up it does not converge at ss_cold.
.tran 20n {tramp + 200u}

.control
* SETTLED POINT
* The operating point at the full supply is where the channel must end up. It is kept in
* variables, because vectors do not outlive their plot.
op
set core_op = $&v(xdut.xbias.nr)
set in_op = $&v(in)
set sh_op = $&v(xdut.sh)
alter @vdd[dc] = 0
alter @vddd[dc] = 0
alter @vbl[dc] = 0
alter @vth[dc] = 0

* RAMP
save v(vdd) v(in) v(xdut.sh) v(xdut.por) v(xdut.xbias.nr) v(ramp_end)
+ v(xdut.ib_csa) v(xdut.ib_shaper) v(xdut.ib_disc) v(xdut.ib_tdac) v(xdut.ib_stretcher) v(xdut.ib_buffer)
run
let ramp_end = v(ramp_end)[0]
let last = length(time) - 1

* BIAS SETTLING
* The drop on R1 is the core current itself, held to 1%. Each ib_* port sits on its block's
* diode, where 1 mV is 1% of the current or less (gm/ID 3 to 10).
let core = v(xdut.xbias.nr)
let out = abs(core - core[last]) gt 0.01 * abs(core[last])
foreach node ib_csa ib_shaper ib_disc ib_tdac ib_stretcher ib_buffer
  let port = v(xdut.$node)
  let out = out + (abs(port - port[last]) gt 1m)
end
let moving = time * (out gt 0)
let settle = vecmax(moving) - ramp_end
let time_us = 0.5 * (settle + abs(settle)) * 1e6
print time_us

* POR
let high = time * (v(xdut.por) gt 0.5 * v(vdd))
let por_us = (vecmax(high) - ramp_end) * 1e6
print por_us

* READINESS
* ready_us is printed only when the operating point's bias agrees with the end of the
* transient, and the CSA input and shaped baseline end inside 1 mV of that point.
let core_error = abs(core[last] / $core_op - 1)
let in_off = abs(v(in) - $in_op)
let sh_off = abs(v(xdut.sh) - $sh_op)
let in_end_mv = in_off[last] * 1e3
let sh_end_mv = sh_off[last] * 1e3
print in_end_mv sh_end_mv
let run_us = (time[last] - ramp_end) * 1e6
if core_error gt 0.01
  echo "ready_us not measured: the operating point and the transient disagree on the bias"
else
  if in_off[last] gt 1m or sh_off[last] gt 1m
    echo "ready_us not measured: not inside 1 mV within $&run_us us of the ramp end"
  else
    let away = time * ((in_off gt 1m) + (sh_off gt 1m) gt 0)
    let wait = vecmax(away) - ramp_end
    let ready_us = 0.5 * (wait + abs(wait)) * 1e6
    print ready_us
  end
end
.endc
.end
