Design failures
===============

Each entry is a failure met while the first cut was brought up, with its cause and the fix that
is now in the cells or benches. Every figure is from the schematic. The run is named in each
entry: a scratch ngspice deck of the blocks named (at tt unless a corner is given), or a bench
of ``signoff sim signoff/faixel.toml`` or of the whole ``signoff run``.

Reference noise through the current mirrors
-------------------------------------------

A scratch .noise deck of bias, csa and shaper at tt and 60 C first gave 142 e- rms. Most of it came from the bias block and the 1 uA
diodes of the CSA and stage 1, because the fold sink mirrors its reference 50 times and the load
10 times, and the noise current of the reference is multiplied with it.

Fix: the gates of the fold sink and load source of the CSA and of stage 1 sit behind a
low-VT transistor at VGS = 0 (near 1 GOhm) and a 5 pF MIM capacitor. por bypasses the filter
while the bias settles. The same deck then gave 24 e- rms.

Gate leakage on the filtered gates
----------------------------------

In a scratch deck of csa and shaper at tt, with a thin-oxide transistor as the filter capacitor
and a long transistor as the resistor, the filtered gate settled 100 mV below its diode. The tunnelling current of the capacitor's own gate
and of the 160 um2 sink gate was larger than the pseudo-resistor could pass.

Fix: MIM capacitors, and a wider, shorter low-VT pseudo-resistor, which left about 6 mV. At
ss_cold (``signoff sim ... power --corner ss_cold``) that resistor still left 33 mV, because a
transistor at VGS = 0 passes only fA when cold. The pseudo-resistor is now a long low-VT NMOS
with its gate on the cascode bias, about 0.3 V up, and the filtered gates sit within 2 mV of
their diodes within 3 mV at all three corners in the same bench.

Input device of stage 1 against the CSA input device
----------------------------------------------------

In a scratch deck of csa, shaper and bias at tt the pole-zero node sat 25 mV above the CSA
input although both devices ran at the same current density. The kit's model gives a device of w=12 nf=8 another threshold than one of w=3 nf=2,
although the fingers are equal.

Fix: M1 is four separate instances of exactly the stage-1 input device. The same deck gives 5 mV.

Baseline holder offset
----------------------

In a scratch deck of csa and shaper at tt the shaped baseline sat 24 mV above VBL. Two causes: the off switches of the fast mode on the
stage-2 reference node leaked more than the 25 pA output current of the holder, and the 1:40
output mirrors had different lengths, so DIBL skewed the ratio at pA.

Fix: the fast mode switches only the tail current, the output mirrors divide by width at equal
length, and the PMOS return mirror is long. The same deck gave about 6 mV. With the
1:40 mirrors in small devices, 16 seeds of ``signoff sim ... pz --corner tt`` spread the
baseline from -0.4 to +25 mV; with the pair at 8/4 and the mirrors at L = 16 it spreads from
252 to 262 mV, about 5 mV above VBL on average.

Common-gate current into the virtual ground
-------------------------------------------

With the source of Ms on the stage-1 virtual ground, the displacement current of the common gate
of Mf, Mz and Ms flows into the shaper after every pulse and is not cancelled.

Fix: Ms sits on its own replica of the input level (a diode at the M1 current density), decoupled
by 0.8 pF, outside the signal path.

Operating point of the whole channel
------------------------------------

In ngspice's HSPICE-compatible mode, the operating point of the channel did not converge on some
mismatch seeds of ``signoff sim ... pz --corner tt``, and the transient fallback left the baseline holder and the pole-zero network
unsettled (sh at 2 mV). The filtered gates hang on an off transistor, which Newton cannot find
from zero.

Fix: the benches give node sets for the filtered gates, the stage-2 reference, the common gate
and por. Every post script now fails a run whose log shows the transient fallback, so such a
seed is reported as not measured instead of as a figure.

por held high by mismatch
-------------------------

On 4 of 16 mismatch seeds of ``signoff sim ... pz --corner tt`` the whole channel sat with por
high, so the common gate was
pulled low and the CSA had no reset pole. The supply detector of the bias block compared a
branch current capped at 1.25 times its threshold, so its margin at full supply was only 25%,
and the mirror mismatch of its small devices ate it. The operating point then hung with the
delay node half way, where the two currents balance.

Fix: the branch is capped at twice the threshold (eight sink units) and RL is shorter
(l = 800), so the threshold lies near 1.3 V and the margin at 1.7 V is about 40%. All 16 seeds
of a scratch bias-only deck at tt now release por.

Broken model bin at ss
----------------------

``signoff sim ... startup --corner ss_cold`` failed because the nA sink of the common gate (nfet_01v8,
W 0.42, L 20) falls in a bin whose ss model has a negative Pclm. With model checks off, ngspice
gives NaN at zero bias and the operating point fails. pfet_01v8 at W 0.42, L 20, and
pfet_01v8_hvt at W 0.42 for L of 8 and more, share the fault.

Fix: the sink is W 0.56. No device of the channel uses those bins.

Peaking time
------------

The whole ``signoff run`` before this fix peaked 1.16 us after the photon at tt and 1.39 us at
ss_cold, outside the
0.75 to 1.3 us window of the function row. The amplifier delays add to the two 1 us time
constants. Fix: R1, R2 and the stage-2 input resistor are 13% shorter, so the time constants are
0.87 us, and the last whole run peaks 1.02 us after the photon at tt.

Latch states of the operating point
-----------------------------------

The operating point leaves the arm and peak latches of the stretcher in either state, and the
first ``signoff sim ... chain --corner tt`` started with peak high, so the 1616 e- pulse was never armed. Fix: every bench
with the stretcher pulses rst (or holds it high) before the first photon.

Arm latch on its balance point
------------------------------

In ``signoff sim ... linearity --corner tt`` with gear at a 20 ns step, one of six pulses was lost: the arm latch sat at 0.84 V
after its set pulse, and the held value stayed at VBL. At a 5 ns step every pulse is armed.
The benches with stretcher logic now step at 5 ns, and the late-photon bench paces its step with
a tone on a bench capacitor around the photon. Trapezoidal integration at 20 ns had already been
dropped, because it rang on the logic and faked a 22 mV drop of the hold node.

Stretcher
---------

Met in scratch decks of the stretcher and buffer at tt, fed with an ideal CR-RC pulse.

- Currents copied from the OTA into a rectifier kept charging after the peak or followed sh down,
  depending on a few percent of mismatch. Fix: a diode charging device with a kept-alive sink of
  4 nA, switched off once the charging node collapses, whose collapse is the peak decision.
- A 1.5 ns arming pulse did not set the latch reliably. Fix: a starved stage on a MIM, 60 ns.
- The decision node was still high from idle and flagged at arming. Fix: 110 ns of blanking.
- Drain-voltage effects in L = 2 mirrors gave a 15 mV offset. Fix: nfet L = 8, PMOS L = 4.
- sh coupled into hold through the pair's well and gate capacitance (4.6 mV). Fix: well on vdd,
  and the sh-side input reads hold unless armed.

Discriminator
-------------

Met in scratch decks of disc and tdac at tt, fed with a CR-RC pulse through 10 kOhm.

- An NMOS-mirror load under the lvt PMOS pair had no headroom at a 0.25 V input. Fix: folded
  cascode.
- The first edge came 1.5 us late at 274 e-, because the idle first-stage output collapsed and
  the trim node had to be recharged. Fix: a low-VT clamp on the first-stage output; the delay is
  now about 260 ns.
- A switched hysteresis source kicked sh by 3.7 mV at the hit edge. Fix: the current is steered
  between the two sides.

Bias
----

Met in scratch decks of the bias block and in ``signoff sim ... startup``.

- A CTAT resistor across the core's reference device made a stable half-started state. Dropped.
- por fell in the middle of a 100 us ramp, at 1.06 to 1.46 V. Fix: a supply detector that holds
  por until the supply is near its end.
- The delay and detector devices kicked the core when they switched off, which stretched the
  start-up time to 8 to 12 us. Fix: they switch at their gates through an equal-area pass gate.

Arming on the falling edge of hit
---------------------------------

In the whole ``signoff run`` before this fix the stretcher armed itself when hit fell after a
reset inside the time over threshold (hold left VBL by 9 mV at tt), and at ff_hot it lost a held
full-scale value (84.6% droop). The edge
detector was starved only on the rising edge, so on the slow falling edge of hit its delayed copy
rose while the set gate still saw hit above the NMOS threshold, and setb glitched low.

Fix: the delay stage is starved on both edges. In the last whole run the droop at ff_hot is
0.0005% and the reset case passes at tt.

Open failures
-------------

- The channel's operating point converges only by ngspice's transient fallback at ss_cold on
  some benches and on several mismatch seeds, and at ff_hot -20 C the bias core settles starved.
  The node sets, with corner-aware guesses for the filtered gates, and the gate bias of the
  pseudo-resistors helped at tt, at ff_hot and for the ss_cold noise runs. A stronger start-up
  pull-up in the bias was tried: near 0.5 uA it held the kick on and doubled the power, and near
  0.1 uA the ff_hot -20 C point still fell back to a transient operating point, so it was taken
  back.

Channel stranded after power-up
-------------------------------

In ``signoff sim ... startup`` at 0 pA, por fell 3.4 us after a 1 us ramp at tt (5.6 us at
ss_cold). The 5 pF filter capacitors hang on the 1 uA diodes through the bypass, so the fold sink
gate was still charging, and the load gate of the CSA and of stage 1 had followed vdd up through
its capacitor: the NMOS bypass cannot pull it down while the bias is still rising, so the load
stayed off. The common gate then snapped up with the input replica, Mf turned off, and at 0 pA
the input stayed 365 mV (tt) to 737 mV (ss_cold) from its operating point.

Fix, in three parts:

- por comes from a timer without a latch. A 10 nA copy of the core current charges 1 pF from the
  moment the core runs, so por falls 115 us after a 1 us ramp at tt, 177 us at ss_cold and 75 us
  at ff_hot, and 27 us after a 100 us ramp at ff_hot.
- The pull-down of the common gate is released by a ramp on its gate (2 nA into 0.35 pF). Its
  current, and the current of Mf with it, falls through weak inversion over about 200 us, so Mf
  keeps taking its own channel charge off the input. The CSA input then ends within 0.1 mV of
  its operating point at tt, also with standard-VT reset devices (a scratch copy of the cells).
- The fast mode of the baseline holder ends on a second timer in the shaper, 225 us after por
  at tt and 407 us at ss_cold, once the gate is within a few mV of its final level.

With this, ``signoff sim ... startup --corner tt`` gives ready_us of 358 to 397 us at 0 and 5 pA
for both ramps, and the photon after it is shaped, held and flagged.

Fast mode of the baseline holder
--------------------------------

Two faults of the first fast mode showed in scratch ramp decks of the channel:

- It oscillated at about 150 kHz at tt and ff_hot (sh swinging 0.1 to 0.45 V), also with a
  third of its tail current. The 1:1 paths take their gate from the holder's 40 um x 16 um mirror
  diodes, whose pole sits near 20 kHz, under the loop's crossover at any tail current.
- Ending it moved sh by 19 mV at tt, relaxing with the normal loop's 2 ms. When the tail current
  falls, the gates of the PMOS return mirror give their charge to vref2 through that mirror
  after the slowed loop can correct it.

Fix: the fast mode only adds 4 uA of standard-VT tail to the holder's pair, so the 1:40 paths
stay the only outputs and the loop stays below the mirror poles. At its end the tail gate ramps
up at 2 mV/us and the tail decays over about 100 us. An 8 pF capacitor on nb sends the same
charge through the pull-down mirror. At tt sh then ends 0.4 mV from its operating point; with
4 pF it ended 7 mV off.

Operating point at ss_cold
--------------------------

The ss_cold runs of pz at 20 pA, linearity and chain reached no operating point without the
transient fallback. In scratch operating-point decks at ss_cold, 20 pA:

- With por tied low in place of the supply detector, Newton converged. The detector's keeper
  held a second DC state (por pending, nd low), which the transient fallback landed in.
- With node sets pointing at the zero-current core, the low common gate, the railed baseline
  holder and the undischarged filter gates, Newton (at reltol 1e-4) found the same single point
  every time. None of these loops has a second solution.

Fix: the timer above has no latch, and at DC its capacitor sits at vdd. The first version of the
new timers then failed Newton at tt and ff_hot: a node charged by nA has almost no conductance, so
Newton wandered through the Schmitt trigger and turned the fast mode on. A keeper that only holds
the shaper's timer at vdd once the fast mode has ended, and node sets on the timer capacitors,
let every point of the three corners at 0, 5 and 20 pA converge. A PMOS keeper that pulled the
bias timer to vdd kicked the core through the timer's current source, which left saturation, and
stretched the bias settling time to 116 us, also at L = 20. An NMOS follower from nf now holds the
timer only about a threshold under vdd, so the source stays saturated (3.1 us at tt), and the one
seed of the trim bench that still fell back (tt sample 16) converges with it. ``signoff sim ... pz
--corner ss_cold --at ileak=20p``, ``... linearity --corner ss_cold`` and ``... chain --corner
ss_cold`` now give their figures.

Readiness at ss_cold and ff_hot
-------------------------------

``signoff sim ... startup`` reaches readiness at tt only. The sequence itself settles within
1 ms at every corner (settle_us, the CSA input and sh within 1 mV of their own level before the
photon, is 770 us at ss_cold), and the photon after it is shaped, held and flagged at every
corner, but the end state differs from the operating point:

- At ss_cold the CSA input ends 3.3 mV from its operating point. At DC the filtered gate of the
  fold sink sits 2.2 mV under its diode. The pseudo-resistor there carries 1.56 fA, exactly the
  benches' gmin of 1e-15 S times 0.78 V on the two junctions of the node, and cold it is about
  1.4 TOhm. After the bypass the ramp holds the diode level on 5 pF, as a chip would, so the
  operating point of every ss_cold bench is off by this simulator current.
- At ff_hot sh ends 6 mV below its operating point, and the normal holder closes the rest with
  its 2 ms time constant. At DC the holder's baseline sits 17.5 mV above VBL at 60 C, because
  the PMOS return mirror gives 59 pA for the 42 pA of Mnao, while the fast mode settles near
  8 mV. The first fast mode hid part of this: its lvt tail switch, off at VGS = 0, leaked about
  0.4 nA of extra tail at ff_hot, which kept the DC baseline at 8 mV above VBL.
