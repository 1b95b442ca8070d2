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

Stretcher offset on small pulses
--------------------------------

In ``signoff sim signoff/faixel.toml chain --corner tt`` over mismatch, 8 of 14 seeds missed the
274 e- pulse. The held value carried the offset of the OTA, about 2.5 mV rms against a 13.7 mV
peak, mostly from the current mirrors that compare the two halves of the pair.

Fix: the stretcher reads its store back through the same pair. While armed, XM1 follows sh and
the store sits on XM2. Otherwise XM1 takes the output hold of a second stage, so the pair
balances at the same currents as when the store was written, and the offset held on the store
cancels at hold. The hold capacitor went from 2 pF to 1 pF and the kept-alive current from 4 nA
to 1 nA, a half-size dummy takes back the channel charge of the hold switch, and the decision
threshold was raised (500 nA load). In a scratch deck of bias, stretcher and buffer fed with an
ideal CR-RC pulse, the held error at hold was -1.4 mV at 274 e- before these four changes and
-0.14 mV after them. Over ten seeds of the same deck at tt it was -0.16 mV mean and 0.07 mV rms
about the mean at 274 e-, -0.48 mV mean at 1616 e-, and -2.3 mV at 8400 e- (a gain error of 0.55%).

Read loop of the stretcher
--------------------------

The first read-back stage (1 uA, 0.5 pF Miller capacitor) oscillated at about 1.7 MHz once a
pulse had been held. Its loop, cut at the gate of XM1 in the read state, had -55 deg of phase
margin (scratch copy of ``benches/stability/stretcher.sp`` with the cut moved to ``inp``). With
3 uA in the second stage and a 2 pF Miller capacitor, switched off chg while armed, the margin is
49 deg at 1.4 MHz at tt, 51 deg at ss_cold and 49 deg at ff_hot in the same scratch copy. The
tracking loop keeps 61 deg at tt, 70 deg at ss_cold and 57 deg at ff_hot
(``signoff sim signoff/faixel.toml stability --corner tt,ss_cold,ff_hot``). The read loop has no
deck in ``benches/stability/`` yet, so the stability row does not see it.

Peak flag without its value
---------------------------

In ``signoff sim signoff/faixel.toml chain --corner tt --samples 2`` before the offset fix, sample 1
tracked the 274 e- pulse to 0.2719 V and then raised peak while hold fell back to VBL. The decision
of that seed came on a slow collapse of chg, the peak latch was set slowly, and disarming took
peakb through one inverter. arm fell while peakq was still below the threshold of the clamp gate
NOR(arm, peakq), the clamp was on for about 100 ns, and the latch then settled with peak high.

Fix: disarming waits about 60 ns after peakb falls (a starved inverter on a 35 fF MIM), so the set
of the peak latch is held until the latch has regenerated, and the clamp never sees arm low with
peakq low.

Latches that follow the step
----------------------------

In the scratch deck above, seed 6 lost its 1616 e- pulse at a 5 ns maximum step and its 8400 e-
pulse at 20 ns, and held every pulse at 2 ns. In one step of about 1.4 ns the arm and peak
latches both changed state with no input moving. At tt and 60 C the arm latch went from its set
state to its balance point (0.85 V on both sides) in the step in which its set input was released,
and stayed there with the clamp half on. The cross-coupled NAND latches had only about 1 fF on
their nodes, so a step of a few ns was nearly a DC solution of two bistable pairs, and Newton
could land on the middle one.

Wire load estimates of 10 fF on the latch nodes cured those two cases but not the photon
sequence at ff_hot (``signoff sim signoff/faixel.toml chain --corner ff_hot --at tstop=89u``):
the first 274 e- photon was armed and dropped at a 5 ns step, and held at 20 ns.

Fix: each latch node is now a 35 fF MIM that is set and cleared at full strength and kept in
between by a keeper of 50 nA (high) or 5 nA (low). A keeper that weak cannot carry the node
across in one step, so the implicit step has one solution. The chain bench runs the photon
sequence at 2, 5 and 20 ns. In ``signoff sim signoff/faixel.toml chain --corner ff_hot`` every
photon is held and flagged at all three steps, and the held values (274, 8400, 840, 1616 and
274 e-) are 13.63, 423.48, 41.72, 81.47 and 13.63 mV above the baseline at 5 ns, and within
0.3 mV of those at 2 and 20 ns. At tt (``--corner tt``) they are 12.21, 395.04, 39.14, 75.57
and 11.93 mV at 5 ns and within 0.2 mV at 20 ns.

Settling of the read-back output
--------------------------------

hold is now the output of the read loop, which settles after the decision instead of stopping
with the store. For a full-scale pulse at 60 C it settles about 1.3 us after the shaped peak, so
``signoff sim signoff/faixel.toml droop --corner tt --at temp=60`` read 1.18% of full scale
over a window that began 1 us after the peak, all of it settling. The window now begins 2 us
after the peak and reads 0.0005%. For the same reason the pile-up case of the chain bench
compares the final held value with the shaped peak of the first pulse, not with hold just
before the second photon, which was still settling and gave a shift of 42 mV at tt.

Held error over mismatch
------------------------

Seeds 1 to 8 of the chain deck at tt (run by hand from the deck of
``signoff sim signoff/faixel.toml chain --corner tt`` with the sample switch on and the arm
and peak latches of the previous entry at 10 fF) gave these held errors on the bus, against the
bus reading of the shaped peak:

- 274 e-: +0.06, -0.16, -1.00, -0.34 and -0.02 mV on seeds 1, 2, 3, 6 and 8 (0.48 mV rms with
  seed 3, 0.19 mV without it). Seed 3 fires hit at the top of the pulse at its untrimmed code,
  and the edge of the discriminator kicks sh by -3.6 mV and then +1.6 mV, which the bus reading
  in probe mode follows. The hold node itself is within 0.1 mV of the flat peak there.
- 1616 e-: -0.35 to -0.45 mV on every measured seed, a gain error of about 0.5% from the
  tracking lag.
- Seed 7 never fires at its untrimmed code. Seeds 4 and 5 reach no operating point without the
  transient fallback and are refused.

Seed 6 fails the reset checks of the function case: after rst, hold sits at VBL plus the
stretcher offset (about 5 mV on that seed), because the store is clamped to VBL and the read-back
adds the offset back. A photon read against the bus reading of sh is free of it, an empty pixel
read against VBL is not.
