Design failures
===============

Each entry is a failure met while the first cut was brought up, with its cause and the fix that
is now in the cells or benches. Every block is simulated from its schematic, except the CSA core
once it was drawn: from then on every run of ``signoff sim`` and ``signoff run`` (``make crossed``
included) takes it from its extracted layout, unless the entry says schematic core. The run is
named in each entry: a scratch ngspice deck of the blocks named (at tt unless a corner is given),
a bench of ``signoff sim signoff/faixel.toml`` or ``benches/crossed.toml``, or the whole
``signoff run``.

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
- Since closed: the second DC state was the power-on detector's keeper, and with the timer that
  replaced it every bench and seed converges at every corner (see "Operating point at ss_cold").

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

Feedback MOS out of saturation
------------------------------

The low-VT Mf carried its 5 pA at VSD near 8 mV at ff_hot and 60 C, so its forward and reverse
currents both made shot noise: a third of the output noise power and 28.5 e- in
``signoff sim signoff/faixel.toml noise --corner ff_hot``. A low-VT unit conducts more than 30 pA
at VSG = 0 there, so no Ms can hold it at a few pA.

Fix: Mf, the 100 Mz and Ms are standard-VT pfet_01v8 in the well on the CSA output. Ms (W 100,
L 0.25) shares that well, so its source sits VSD below its bulk, and the short channel puts its
VSG at 2 nA 140 to 180 mV under Mf's at 5 pA. The noise bench now prints VSD(Mf) and Mf's current.
From the schematic:

- ``signoff sim signoff/faixel.toml noise --corner tt``: VSD 151 mV at -20 C and 166 mV at 60 C,
  ENC 21.4 and 24.5 e-, Mf 1.1% and 1.0% of the noise power.
- ``signoff sim signoff/faixel.toml noise --corner ff_hot``: VSD 179 mV and ENC 25.2 e- at 60 C,
  with Mf, Mz and Ms at 0.7% of the noise power.
- ``signoff sim signoff/faixel.toml noise --corner ss_cold``: VSD 152 mV and ENC 24.7 e- at 60 C.
- A scratch operating point of the channel (nominal R and C parameters) gave 137 mV at ss -20 C
  and 158 mV at ff -20 C, and the common gate at 0.31 V at ss_cold with 20 pA.

ENC at ff_hot and 60 C stays 0.2 e- above the 25 e- aim. The stage-2 devices (24%) and the bias
(16%) now have their own groups in the noise bench, and the rest is 1.1% of the noise power.

Pole-zero spread
----------------

A single 0.42 x 6 um Mf against the mean of 100 Mz gave an undershoot spread of 0.50% over 16 seeds
at 20 pA. Fix: Mf and every Mz are one 1.05 x 15 um device (the same W/L, 6.25 times the area).
``signoff sim signoff/faixel.toml pz --corner tt --at ileak=20p --samples 16`` measured 12 of 16
seeds (see the open entry below): undershoot at most 0.023%, signed residue from -0.090% to
+0.023% (sigma 0.033%). At nominal matching the undershoot is at most 0.004% at tt and 0.061% at
ff_hot over 0, 5 and 20 pA (``signoff sim signoff/faixel.toml pz --corner tt`` and
``--corner ff_hot``). ``signoff sim signoff/faixel.toml pz_offset --corner tt`` gives a residue of
-0.058%, as without the offset.

Noise of Mf in the kit's model
------------------------------

``python3 benches/mf_noise.py`` runs one Mf at 5 pA and VSD = 150 mV and reads its drain noise at
10 kHz. The kit's model (tnoimod 1) gives 0.10 of 2qI at tt (27 and 60 C) and ff (60 C), and 0.089
at ss and -20 C. At VSD = 15 mV it gives 1.31 times 2qI. A saturated device in weak inversion
makes 2qI, so the noise bench shows Mf at a tenth of its real share. At 2qI Mf would match the
detector (6.8% of the noise power at ff_hot and 60 C), so ENC there reads about 3% low. The model
must use 2qI for Mf.

Open: operating point with standard-VT reset devices
----------------------------------------------------

With the standard-VT reset devices the channel's operating point converges by the transient
fallback, which the benches refuse, in these runs (schematic):

- ``signoff sim signoff/faixel.toml pz --corner ss_cold`` at 0, 5 and 20 pA, and the noise run at
  ss_cold and -20 C. The same deck converges with the nominal resistor parameters in place of the
  high ones.
- 4 of 16 seeds of ``signoff sim signoff/faixel.toml pz --corner tt --at ileak=20p --samples 16``.
- At ff_hot and -20 C the noise run converges to a starved bias (CSA input at 0 V). The noise
  bench now refuses a run whose Mf does not carry the anode current.

The guess of the common gate in ``benches/frontend.spice`` (0.11 V under the input) is far from
its new level (0.3 to 0.6 V under it). We tried node sets of the gate from 0.11 to 0.7 V under the
input, with the CSA output and the input replica set as well, more Newton and stepping iterations,
and the body of Ms on its own source. Each mended some runs and broke others. The decks of the
noise and pz benches set the gate 0.7 V under the input, which converges at tt, ff_hot and 60 C.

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

Common gate following the CSA output
------------------------------------

With the standard-VT Mf and Mz at W/L 1.05/15 the 100 Mz gates hold about 1600 um2 on the
common gate, mostly coupled to the CSA output. Ms at 2 nA drives the gate through about
10 MOhm, so after a photon the gate followed the output and relaxed over 100 to 200 us. Mf's
VSG then stayed where it was, Mf carried little more than the leakage, and the output climbed
from photon to photon. ``signoff sim signoff/faixel.toml linearity --corner tt`` gave 2.03% of
full scale.

Fix: Ms now sets its own node (``gset``) and a unity-gain OTA copies it onto the gate. The OTA
has a 1 uA tail copied from the CSA reference, an lvt PMOS pair in its own n-well and an NMOS
mirror. The gate load is its compensation. The pair is lvt because a standard-VT pair starved
the tail at ss_cold (in a scratch copy of the ss_cold linearity deck the op sat with the input
at 0.63 V and the tail 60 mV under vdd). In the tt pz bench at 0 pA (``pz --corner tt --at
ileak=0``, scratch copy saving the gate) the gate still jumps about 50 mV with the output but is
back within 4 us. A 2 pF capacitor on ``gset`` was tried against the body coupling of Ms, which
moves ``gset`` by about 40 mV. It cost linearity (0.72% at tt against 0.32%), so it was dropped.

Results (schematic, ``signoff sim signoff/faixel.toml BENCH --corner C --samples 0``):

=========================  ==========  ====================================

Bench and setting          Corner      Result
=========================  ==========  ===========================================
linearity                  tt          0.32% of full scale
linearity                  ff_hot      0.70% of full scale
pz, 0, 5 and 20 pA         tt          undershoot 0.002%, 0 and 0, converged
pz, 0, 5 and 20 pA         ff_hot      undershoot 0.06%, 0 and 0, converged
stability                  tt          CSA 144.5 deg, worst 54.2 deg (stage 2)
power                      tt          272.2 uW
noise, 60 C                tt          VSD(Mf) 163 mV, ENC 25.0 e-
=========================  ==========  ===========================================

The ff_hot pz figures at 0 and 20 pA were taken with the 2 pF capacitor still in place.

Still open:

- The linearity bench at ss_cold falls back to the transient operating point (CSA input at
  0.63 V, 1.1 nA of anode current) and gives no figure. A scratch ngspice run of the same
  ss_cold deck (with the 2 pF capacitor) converges to the right state (input 0.92 V, gate
  0.344 V, VSD(Mf) 139 mV), so the bench's ngspice settings decide it.
- The noise bench at tt and -20 C and the pz bench at ss_cold (5 and 20 pA) fall back to the
  transient operating point, as before.
- The shaped peak of 8400 e- still falls with leakage: 400.0, 389.8 and 383.4 mV at 0, 5 and
  20 pA at tt, and 415.7, 377.4 and 340.6 mV at ff_hot. With the 2 pF capacitor, which held
  ``gset`` within 3 mV, the fall at tt was 397.3 to 377.9 mV, so the common gate is not the
  cause. The shaper's input carries 100 times the leakage, which is the next suspect.

The power-on pull-down still overrides the gate, because the OTA sources at most its 1 uA
tail into XMpor. After por falls the gate slews up at about 1 uA over the Mz gate load (near
50 mV/us), much faster than through Ms alone. If the input must be released more slowly, the
pull-down must also hold the OTA (its tail or ``gset``) and let go gradually.

Baseline holder offset at the corners
-------------------------------------

With the first-cut holder the shaped baseline sat 4.9 mV above VBL at tt, 4.1 mV at ss_cold and
17.5 mV at ff_hot (``baseline_v`` of ``signoff sim signoff/faixel.toml pz --corner
tt,ss_cold,ff_hot``, schematic). In a scratch operating point at tt the two halves of the holder's
pair differed by 13%: the 1:40 pull-up copy ran with its drain at 1.63 V and the pull-down copy at
1.02 V, and the low-VT return mirror ran with 0.17 V on its diode against 0.78 V on its output.
In weak inversion those drain-voltage effects are a few percent each, and the loop turns a
current ratio error into n UT times that ratio of input offset.

Fix: the return mirror is a standard-VT PMOS (w 1, l 16), whose diode sits near vref2, so both
1:40 outputs and both mirror halves see about the same VDS. The same bench gives 0.60, 0.65 and
0.47 mV at 5 pA, and own row ``baseline`` holds it within 1 mV at 0, 5 and 20 pA. The planted
fault ``tests/faults/blh_lvt_mirror.patch`` puts the low-VT model back on that mirror, which moves
the baseline 3.9 mV at tt and 10.6 mV at ff_hot in the same bench.

Threshold centring
------------------

The trim bench held vth at VBL + 7.5 mV, so the baseline offset went into every trip point.
The bench now sets vth 150 e- above the shaped baseline of the nominal channel at the same corner
(the sample's own header with mismatch switched off), once for every seed, as a chip test sets
the global threshold once per chip. A seed whose threshold lies under the baseline at code 8 is
searched from the first code at which hit is low at rest. The 274 e- photon is then fired at the
chosen code and judged by one hit, one flag and the held value within 20%.

With the first-cut stretcher, ``signoff sim signoff/faixel.toml trim --corner tt --samples 16``
gave a mean untrimmed trip point of 150.0 e-, 80.3 e- rms before trim and 10.8 e- rms after trim
on all 16 seeds, and held the small photon on 12 of 16 seeds (held error -2.2 to +4.7 mV).

Operating point of the trim search
----------------------------------

Seeded with no guesses, the trim search's own operating point converged at ss_cold on the
mismatch seeds but not on the nominal channel, and on one ff_hot seed it found the CSA input at
the rail (``signoff sim signoff/faixel.toml trim --corner ss_cold,ff_hot --samples 2``). The
nominal channel now starts from the benches' node set guesses (``benches/nodesets.spice``), and
each seed from the nominal channel's operating point.

Open: pole-zero residue and gain against leakage
------------------------------------------------

With the common-gate buffer in place the undershoot after 8400 e- is 0 at every corner and
leakage, but the signed residue shows a slow positive tail that grows with leakage: -0.12%,
-0.51% and -1.44% of the peak at 0, 5 and 20 pA at tt, and down to -3.9% at ff_hot at 20 pA.
The shaped peak falls with leakage at the same time, from 400 to 383 mV at tt and from 426 to
361 mV at ff_hot (``signoff sim signoff/faixel.toml pz --corner tt,ss_cold,ff_hot``, schematic).
Without the buffer the residue was under 0.3% but the peak fell as well. The cause is not found.
=======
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

In the same whole run the photon sequence of the chain bench (``chain`` at ``tstop=89u``) lost
the 840 e- photon that follows 8400 e- by 10 us at tt, and three photons at ff_hot. Each lost
photon gives no rising edge of hit, because hit is still high on the tail of the photon before
it, so the stretcher is never armed. The results are the same at 2, 5 and 20 ns steps.


Open-loop gain of the CSA
-------------------------

The pole-zero residue was an overshoot that grew with leakage (-1.44% at tt and -3.95% at ff_hot,
20 pA, ``signoff sim ... pz``, schematic), and the shaped 8400 e- peak fell with leakage. A scratch
deck of the channel at tt and 20 pA followed the charge: after 8400 e- the CSA output rose 63 mV
and its input fell 0.85 mV, and about 100 fF on the input (detector and M1) held 6% of the charge.
That charge comes back as the output decays with Mf's time constant, 33 us at 20 pA, which the
shaper sees as a positive tail. An AC run of the same deck gave an open-loop gain of 126 at 1 kHz,
falling from about 30 kHz. The load source XMp1 was in triode (gds 17 uS against gm 18 uS),
because the output sits one VSD of Mf above the input and leaves the cascoded load 0.44 V at tt
and 0.32 V at ff_hot, while the load mirror, set by a filtered gate that must stay below 0.78 V,
runs its devices 0.45 V above threshold.

Fix: a 6 uA load at 0.06 uA/sq (w=96 l=2) under a weak-inversion cascode (w=40 l=1), with a
reference of 1/6. Its gate sits about 0.5 V under the supply, too high for the NMOS filter, so
the load gate has a PMOS filter whose gate comes from a diode at 2 nA, and a PMOS bypass driven
by an inverted por. Scratch AC decks at the three corners gave an open-loop gain of 1260, 1478
and 366 at 1 kHz (tt, ss_cold, ff_hot). On the schematic core ``signoff sim ... pz`` gave a
residue at 20 pA of -0.42%, -0.44% and -0.65%, with the 8400 e- peak now nearly independent of
leakage.

Three faults came with it and were mended:

- The first PMOS filter, with its diode at the filter's own size, passed about 2 nA. ENC at tt and
  60 C rose from 24.9 to 25.7 e-, and the chain bench at ff_hot fell back to a transient operating
  point. A diode of 48 times the filter's W/L, node sets on the load's cascode node and gate, and
  the filter gate mended the operating point. The ENC rise stayed (about 3%), and comes mostly
  from the bias core (xbias.xmn1 went from 3.6% to 9.3% of the noise power). A 1 nF ideal
  capacitor on either the load gate or the cascode gate left it unchanged, so that path is not
  found yet.
- ``startup`` missed its 20 us at tt (217 us). During por the Mz array ties pz to the CSA output,
  stage 1 sits at the rail (out1 at 1.52 V), and when the gate is released sh swings to 1.56 V.
  The discriminator's tail then rises to 1.71 V, its sources leave saturation, and their gate
  charge moved the shared reference ib_disc by 1.25 mV (0.87 mV with the old load, already near
  the 1 mV bound). Fix: a small PMOS switch across stage 1's feedback while the holder's fast
  mode runs, so stage 1 is a follower until the gate has been released. out1 now sits at 1.17 V
  under por, and the bias settles in 3.8 us.
- The trim bench seeds each seed's operating point with the nominal node voltages. With the 0 V
  meter of the feedback current in ``cells/csa.spice`` its two sides got node sets of their own,
  and on 2 of 6 seeds the transient started with sh 10 mV high and 0.28 of the gain. The trim
  bench now leaves the far side of the meter out of its node sets.

Extracted CSA core
------------------

Layout problems met while the core was drawn (``make layout``, ``signoff run signoff/csa.toml``):

- Magic reported capm.8 where the via stacks from the source straps to the bottom plate landed
  under a top plate. The stacks now sit on each unit's bottom-contact side, 0.45 um clear.
- Magic reported LU.3 because the 15 um units had n-well taps only in their source channels. The
  drain channels have taps as well, strapped to ``out`` past the row ends.
- A continuous bottom plate and 0.9 um pz straps put 348 fF from pz to out, so Cpz/Cf with its
  wiring was about 106.6. The plate now runs down each column and the straps are 0.4 um wide,
  which leaves 237 fF (Cpz/Cf about 103). Cf gains 1.7 fF of wiring from in to out.
- ``magic::gencell`` with its parameters as one braced word stops with a Tcl error, and Magic then
  exits 0 without writing. The script passes the parameters as separate words, and ``make
  layout`` removes the GDS first and checks that it was written.

The extra Cpz of the wiring sets the residue once the gain is high. With the extracted core and
the new load ``signoff sim ... pz`` gives an undershoot at 20 pA of 0.39%, 0.30% and 0.27% (tt,
ss_cold, ff_hot), and ``chain`` at ``tstop=89u`` holds 5 of 5 photons of the sequence at every
corner and at 2, 5 and 20 ns steps, with rst inside the time over threshold met at ff_hot.

Slow drift of the common gate
-----------------------------

In ``startup`` at tt the common gate still fell by 72 mV/ms a millisecond after the ramp. Ms has
its body on the CSA output, so the output moves Ms's threshold, the gate follows through the OTA,
and the output follows the gate through Mf: a loop with gain near one that settles with Mf's
time constant. With the body of Ms on its source in a scratch copy of the core the gate was flat
after 400 us, VSD(Mf) grew from 163 to 209 mV (tt, 60 C) and sh still ended 4.3 mV from its
operating point, so this is not the cause of the open ``ready`` row. It is left as drawn.

Held error on a late hit
------------------------

In ``signoff sim ... chain --corner tt --samples 16`` three seeds held the 274 e- photon 0.79,
0.96 and 1.10 mV low on the bus. On all three the trip point at code 8 lies near the top of the
pulse, and hit rose 0.10 to 0.39 us after the shaped peak. Until it is armed the stretcher's
input sits at the read-back level near VBL, so selecting sh takes the gate charge of the 64 um2
input device from sh. On seed 10 sh dipped 2.1 mV and then overshot by 0.9 mV, and the bus
reading of the peak took the overshoot.

The attempts on this row, with the held error on the bus (schematic core):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Run
     - Held error
   * - Two-phase stretcher, pair at 16/4
     - chain, tt, 16 seeds
     - 13 of 16 within 0.6 mV, worst 0.98 mV
   * - Hold capacitor 0.5 pF
     - scratch chain deck, tt, seeds 1, 10 and 11
     - +1.14, +0.95 and +0.51 mV (holds an overshoot)
   * - Pair at 48/4
     - the same seeds
     - -1.57, -1.80 and -1.42 mV (larger kick on sh)
   * - Pair at 4/1
     - the same seeds
     - -0.29, -0.46 and -1.21 mV
   * - Pair at 8/2
     - chain, tt, 16 seeds
     - 15 of 16, worst 0.997 mV; idle hold offset 3.4 mV rms against 2.2
   * - Pair at 12/3 (kept)
     - chain, tt, 16 seeds
     - 15 of 16, worst 1.04 mV on seed 11

Seed 11's hit rises when sh is already 0.8 mV under its peak, which no stretcher armed by hit can
hold. The smaller pair needed node sets for the stretcher's read loop, without which the chain at
ff_hot fell back to a transient operating point. With the new CSA load and the extracted core
the whole run gives 15 of 16 seeds within 0.6 mV, worst 0.62 mV on sample 16 (the draws of the
seeds changed with the netlist). With the idle level of the stretcher (see "Read-back offset on an
empty pixel" below) the whole run gives 16 of 16 seeds within 0.6 mV, worst 0.45 mV.

Readiness after the ramp
------------------------

With the new CSA load, ``signoff sim ... startup`` still reached no ``ready_us``. Two causes:

- At ss_cold the CSA input ended 3.2 mV from its operating point, because the fold gate's filter
  (its gate on vcn) was 1.4 TOhm cold and the benches' gmin moved the filtered node by 2.2 mV at
  DC. Fix: the filter takes its gate from a low-VT diode on nd at 2 nA, 48 times its W/L, so it
  passes about 40 pA at every corner. The input now ends within 0.08 mV.
- At tt and ff_hot sh ended 4.3 and 3.3 mV under its operating point, and was still moving. When
  the fast mode ends, the charge that the 8 pF capacitor on nb sends through the pull-down mirror
  no longer matched the pull-up mirror's since its return mirror became standard-VT. In the same
  bench at tt with 4, 8, 12 and 16 pF sh ended +3.4, -4.3, -11.8 and -19.0 mV off. Fix: 6 pF.

The same bench at the three corners, 0 and 5 pA and both ramps, then gave ready_us from 419 to
705 us, with sh within 0.9 mV (ss_cold) of its operating point.

Untrimmed trip point at ss_cold
-------------------------------

The whole run after the CSA load change gave a mean untrimmed trip point of 173.6, 191.9 and
161.8 e- (tt, ss_cold, ff_hot), so ``threshold_centre`` missed at ss_cold. The systematic part at
tt was about +24 e-, and the lower gain at ss_cold (42.6 against 49.2 uV/e- at tt) adds to it,
because the benches set vth 150 e- at the nominal gain above the baseline. Fix: half an LSB more
mid-scale current in the trim DAC (two units in series), which lowers every trip point by about
1 mV. A first version as one narrow unit (w=0.5) was not used.

Mismatch draws follow the netlist
---------------------------------

The mismatch of a seed depends on the order of the devices in the netlist, so adding devices
anywhere gives every seed new draws. With the same tdac and stretcher, the trim bench gave an
untrimmed spread of 78 e- rms on one set of draws and 122 e- rms after four devices were added
to csa_amp, and a control run with those devices present but unconnected gave 122 e- rms as well.
The mean of 16 seeds therefore moves by about 30 e- from one netlist to the next, which is most
of the margin of ``threshold_centre``.

Operating point of a trim seed
------------------------------

On ss_cold sample 6 of ``signoff sim ... trim --samples 16`` Newton found no operating point from
the nominal channel's node voltages, and ngspice fell back to a transient one. The trim bench now
tries such a seed once more from the benches' own guesses in ``benches/nodesets.spice``, and
takes only a converged point; on that seed the second try converged.

Operating point guesses with the new load
-----------------------------------------

The new load added three nodes that Newton must find: the cascode node, its gate and the gate of
the load gate's PMOS filter, which hangs on a 2 nA diode. Whole runs of ``signoff run
signoff/faixel.toml`` showed how narrow the guesses are:

- A filter-gate guess made linear in the supply through the values at 27 C (0.30 V at ss_cold)
  left late at ss_cold and 60 C (where the gate sits at 0.85 V) without an operating point.
- A guess 0.4 V under the load gate mended that and lost startup at ff_hot and 0 pA, whose guess
  had moved by only 20 mV.
- No guess at all lost the chain at ff_hot.

The guess now passes through the filter gate's level at each corner's own temperature (0.51,
0.93 and 1.38 V), and every bench and seed of the whole run converges with it. The node is a
weak point of the operating point: a change of the load or its filter must be followed by a
whole run.

Peaking time at the RC crossings
--------------------------------

``make crossed`` found the 1616 e- pulse of ``startup`` peaking 1.30 us after injection at
ss_hot, 1.42 us at ff_rc_high and 0.749 us at ss_rc_low, outside the 0.75 to 1.3 us that the
function check allows. The pulse was otherwise shaped, discriminated, held and flagged. Both
shaper stages take their time constants from high-resistance poly and MIM, and the peak follows
their product. ``benches/rc.sp`` gives the stage-1 product R1 C1 as 1.18 us at ff_rc_high and
0.62 us at ss_rc_low in ``make crossed`` (0.87 us at tt in a run of the same deck), a ratio of
1.90 against the 1.73 of the window. Part of that is the poly line width, which follows the
transistor corner: the 0.35 um resistor is 7% higher at ff than at ss with the same resistor
corner.

The attempts, with the peak of sh after 1616 e- in us (schematic shaper, extracted core, a
scratch deck run by ``signoff sim benches/crossed.toml`` at each corner):

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_rc_high
     - ss_rc_low
   * - 0.35 um resistors (kept)
     - 1.041
     - 1.251
     - 0.843
     - 1.303
     - 1.426
     - 0.752
   * - 1.41 um resistors of the same values
     - 1.113
     - 1.360
     - 0.884
     - 1.418
     - 1.500
     - 0.813
   * - 1.41 um resistors, C1 and C2 7% smaller
     - 1.055
     - 1.290
     - 0.843
     - 1.347
     - 1.423
     - 0.771

The wide resistors take the line width out (``benches/rc.sp`` gives a ratio of 1.79 for a
2.85 um resistor), but their own capacitance to the substrate slows both stages, and they take
about 34000 um2 against 1900 um2. The sheet spread of the resistor (14%) and of the MIM (12%)
alone span more than the window, so no fixed RC shaper of these devices meets the check at both
crossings. Meeting it needs a peaking-time trim, for example switched parts of C1 and C2 set at
production test, which the channel does not have. The shaper keeps its 0.35 um resistors, and
the miss stays listed.

Read-back offset on an empty pixel
----------------------------------

``make crossed`` found hold 6.35 mV under VBL at fs and 60 C before the late photon, more than
the 1% of full scale of ``late_photon``. It was no drift: the operating point already had it.
Between pulses the store sat on VBL, so hold showed the offset of the read-back loop, which
cancels for a held pulse but not for an empty pixel. The output mirrors ran about 3% high because
their drains sit far from their diodes, and at fs and 60 C the pair is close to triode, which
doubles the effect. The low-VT pair alone adds 2.6 mV rms over mismatch, and seed 1 reached
-11.6 mV at fs and 60 C.

The attempts, with hold minus VBL at 60 C (scratch operating-point and transient decks made from
the late and chain benches, and ``signoff sim benches/crossed.toml late``):

- Low-VT NMOS mirrors: -4.6 mV at fs, -8.8 mV on a seed.
- A cascoded PMOS mirror: fixed part within 1.3 mV, but 5.6 mV rms over 12 seeds at fs.
- Standard-VT PMOS mirror at 4/4: fixed part within 0.5 mV, but seed 1 at -11.5 mV.
- The same at 4/8 with NMOS at 4/8: 3.1 mV rms, and the tracking loop's margin fell to 42.7 deg.

No size of the pair and mirrors brings the random part under the pair's own 2.6 mV, so the
offset is now cancelled. Between pulses the store is clamped to a node (zero) that a slow
amplifier moves until hold reads VBL. rst puts zero back on VBL, and while the stretcher is armed
or holding, the amplifier compares VBL with itself and its output is cut off zero. With it,
``late`` gives hold within 0.46 mV of VBL at fs, ff_rc_high and ff_hot_low on the nominal
channel and two seeds, and within 0.15 mV at tt, ss_cold and ff_hot. ``chain --samples 16`` at
tt holds the 274 e- photon within 0.6 mV on the bus on all 16 seeds (worst 0.45 mV).

Two limits remain. While a value is held, zero drifts by about 0.05 mV/us through the small
switch at the amplifier's output, so after a few ms the clamp loses its 0.25 V of gate margin and
the store would start to droop; the 20 us of the droop row are not affected. On two more of the
16 chain seeds at tt (4 of 16 against 2), hold is more than 1% of full scale off VBL 0.5 us after
rst, because rst kicks zero by about 0.3 mV and the loop has not yet corrected the read-back
offset of those seeds. A dummy switch on zero removed the kick, but its run gave 15 of 16 seeds
on the held error, so it was not kept. In idle the amplifier's input loads hold: a scratch copy of
the read-loop stability deck set to idle gave 47.2 deg against 50.5 deg before, while the
project's deck measures the holding state only.

Tracking loop of the stretcher deck at ff_rc_high
-------------------------------------------------

``signoff sim benches/crossed.toml stability --samples 2`` found no loop gain in the tracking
loop of the stretcher at ff_rc_high on sample 2. The stability deck's operating point had the
store at 0.98 V with the charging device off, which is also a DC solution of the armed
stretcher. The pull-up that lifts src when the hold switch opens (L 0.15) leaks 0.7 nA at
VSG = 0 at ff and 60 C, and in the deck that current charged the store through the closed switch
against the 1 GOhm that is meant to leave only the tracking solution. In the channel the same
leak only lifts a held store between the peak and the decision, by about 0.7 mV/us at ff and
60 C.

The attempts (``stability`` at ff_rc_high with 2 seeds, and ``chain --samples 16`` at tt for the
held error of the 274 e- photon on the bus):

- 100 MOhm instead of 1 GOhm in the deck: the same state, no loop gain.
- The pull-up at L 1: 62 to 63 deg on both seeds, but the whole run at tt held the small photon
  0.63 mV off on seed 16, against at most 0.45 mV without the change.
- The pull-up as a high-VT device at L 0.15: 62 to 63 deg on both seeds, and 1.00 mV on seed 16
  in the chain run.

A lower resistance in the deck would take more than the charging device's own current at the
tracking point and change the loop it measures. The pull-up stays as drawn, and the case stays
listed.

Operating point at the crossed corners
--------------------------------------

In ``make crossed`` five runs fell back to a transient operating point (pz at sf and fs, late at
ss_hot and ss_rc_low, power at fs) and startup at ff_rc_high converged to a state with the CSA
input at -0.11 V. Plain Newton converges from the guesses of ``benches/nodesets.spice`` at no
corner, and the point is always reached by gmin stepping, whose path turns back near 0.2 uS.
With the default steps the stepping lost that path at fs. Smaller gmin steps (a factor of 3) with
300 iterations each converged in all fifteen cases that were rerun, on the solution that source
stepping reaches, and the startup ramp at ff_rc_high ends within 0.19 mV of it on the CSA input.
The guesses that Newton would need are the CSA load gate and its cascode within tens of mV, and
the bias core and the baseline holder, which have none. They follow the low-VT threshold, which a
deck cannot know, and ``gminfactor=2`` alone lost sf, so the operating point stays a weak point.
The last ``make crossed`` still lost one case this way: startup at sf on sample 2, whose first
operating point fell back to a transient one with the CSA input at 0.05 V, so the deck stopped
before its ramp. The attempts on the solver are those above (default steps, a gmin factor of 2,
40 source steps, 500 iterations, exact guesses on 31 nodes, and the committed setting).

Readiness at the crossed corners
--------------------------------

``make crossed`` found sh 2.3 mV off its operating point at sf, 1.3 mV at fs, 3.9 mV at
ff_rc_high and 3.4 mV at ss_rc_low at the end of ``startup``, so ``ready`` missed there. The
residual is the charge of the return mirror's gates, released when the fast mode ends and
balanced by the MIM on nb. The MIM that would balance it ranges from about 4.4 to 7.2 pF over the
ten corners, so no single value holds. Figures are sh minus its operating point 1.09 ms after a
1 us ramp at 0 pA (scratch startup decks, and ``signoff sim benches/crossed.toml startup``):

- 4 pF on nb: every corner moved by +3.2 to +4.3 mV.
- A slower end of the extra tail (3 pF on its gate): -0.57 mV at tt, -3.61 mV at ff_rc_high.
- A follower on the return mirror's gate with no capacitor on nb: the local loop oscillated.
- A unity-gain buffer on that gate, so that only a 33 fF MIM on its input is released against
  1.9 pF on nb: -0.52 to +0.93 mV at all ten corners, but the buffer loop has 20 deg of margin
  under the fast mode at tt, the operating point at ss_hot failed in the bench, and ff_rc_high at
  5 pA still read 1007 and 1064 us.
- The same with 100 fF for 62 to 68 deg: up to +4.2 mV, because the gate's swing follows the PMOS
  corner.
- Eight further variants of the buffer and its capacitors: +1.6 to +14.6 mV, or no operating
  point at the ss corners.

The holder keeps its 6 pF, and ``ready`` at the crossed corners stays listed.

Baseline at ss and 60 C
-----------------------

``make crossed`` gave a shaped baseline 1.24 mV above VBL at ss_hot (ss, 1.7 V, 60 C) at 0, 5 and
20 pA, so ``baseline`` (within 1 mV) missed there. The holder's pair ran 3% unbalanced (0.871
against 0.897 nA in an operating-point deck of the pz bench at ss_hot), which is 1.2 mV in weak
inversion. It balances the two 1:40 output paths, whose drains sit 0.24 V apart: the return
mirror's diode at 1.13 V and vref2 at 0.89 V. At the locked corners the same offset is 0.5 to
0.7 mV.

The attempts, with the baseline at 0 pA (``signoff sim benches/crossed.toml pz`` with a scratch
shaper) and ``startup`` at tt:

- A high-VT return mirror, which brings its diode down to vref2: 0.2506 V at ss_hot, 0.2501 V at
  tt, ss_cold and ff_hot, but the charge that the holder releases at the end of the fast mode
  changed, and at tt sh ended 1.1 mV off after the 1 us ramp and 247 mV off after the 100 us
  ramp.
- The return mirror at W 0.42: 0.2519 V at ss_hot and 0.2511 V at tt, and ready lost at tt.
- The return mirror at L 20: 0.2512 V at ss_hot and 0.2506 V at tt.

The first would need the fast-mode balance of the holder tuned again at every corner, which is
the open ``ready`` case above. The holder stays as drawn, and the case stays listed.

Test capacitor drawn at 2 um
----------------------------

The kit's generator for ``cap_mim_m3_1`` floors w and l at 2 um and only prints a warning, so a
request for the 1.07 um test capacitor drew a 2 x 2 um unit of about 8.6 fF. A one-unit Magic
script found it before the first build of the core, so no bench ran on it. ``layout/csa_core.tcl``
now lowers the generator's floor to 1 um, the kit's minimum MIM width, and the extraction of
``signoff extract signoff/csa.toml csa_core`` shows w = l = 1.07 with LVS matched.

The first Magic DRC of the new core also found the metal3 pads of the tp via stack 0.315 um from
the bottom plate of column 5, which is wider than 3 um and asks 0.4 um (met3.3d). The pads were
moved 0.1 um away from the column, and DRC in Magic and KLayout then gave zero errors in
``signoff run signoff/csa.toml``.

Where Ct can go
---------------

The plan put Ct beside the array and away from pz, but the pz straps, joined above and below the
array, ring Cf, and every dummy and every place outside the array lies beyond them. From there
``in`` would cross a pz strap or run 24 um over the out plates, about 4 fF onto Cf. The channel
beside the ``in`` stack was 2.24 um wide, and capm needs 1.34 um to unrelated metal3. The two
channels beside Cf are now 2.4 um wider, alike on both sides so the array stays symmetric about Cf,
and Ct stands in the left one under the ``in`` stack. Every unit keeps its size, neighbours and
stub, and pz to out moved from 237.1 to 233.8 fF (+0.17% on the Cpz to Cf ratio).

Ct on the extracted core
------------------------

The extraction adds 0.27 fF of wiring between tp and in to Ct's 2.98 fF, so a replica unit of the
kit's capacitor read the injected charge 9% high against Ct times Vt. Most of it lies at the edge
of Ct's capm, over its own bottom plate, where the kit's perimeter term may already count part of
it. The testmode bench therefore measures Ct at the corner on a second core in the same deck, its
plate on a ramp and its input held, which reads the plate's whole coupling to ``in``: 3.25 fF at
tt on the extracted core (``signoff sim signoff/faixel.toml testmode --corner tt``). A tester
calibrates Vt per chip at two levels, which takes this in with the rest of the gain.

References in the test-mode bench
---------------------------------

The first orders of the ``testmode`` bench (schematic core) put the charge error of a test pulse
up to 1.7%, and none of it was the injection:

- The 150 e- reference came 10 us after the 150 e- test pulse. At ss_cold the shaped tail was
  still 50 uV and falling at 50 uV/us, so the reference read low and the test charge +1.4%.
- The CSA output returns from a photon over hundreds of us through Mf. At ff_hot the 8400 e-
  reference, fired 34 mV above rest after two 1616 e- photons, reached +116 mV, where the gain is
  compressed, and the test charge read +1.7%.

Each reference now comes at least 12 us after a pulse of its size and 25 us after 8400 e-, and
every reference and every rising edge of test_en starts within about 20 mV of the output's rest
level. A scratch deck of the same front end gave +0.56% at ff_hot against a reference fired
from rest, and the bench's order gives +1.1%.

Second hit after an overload
----------------------------

In ``signoff sim signoff/faixel.toml overload --corner ff_hot --schematic`` (84000 e-, rst 3.5 us
later, 1616 e- 50 us after the overload) the photon fired hit but was neither armed nor flagged,
and the bus moved by -0.001 mV across it. The stretcher was still holding 1.03 V above VBL with
peak high.

rst had restored the stretcher. In a scratch copy of the deck that saved its nodes, 1 us after rst
the store and zero sat at 0.244 V, chg and cz at 0.597 V, arm and peak were low and the clamp and
the idle loop were on, as before the overload. Resets from 8.5 to 51 us after the overload gave
the next photon within 0.2%. The overload holds the CSA output at vdd until about 12 us, and when
it leaves the rail the shaper gives a second pulse of up to 1.57 V. At ff_hot sh falls to 0.243 V
between the two pulses, 15 mV under the threshold, so hit falls at 7.1 us and rises again at
8.8 us. That second edge came after rst and armed the stretcher, which tracked to its ceiling
(store 1.28 V, chg 45 mV under vdd), raised peak at 17 us and kept the value until the next rst.
At tt and ss_cold sh stays 31 and 7 mV above the threshold between the pulses, and hit stays high.

Fix: an overload is latched when chg comes within about 0.15 V of vdd. It is sensed by an lvt
PMOS on the gate of the output mirror at a hundredth of its current density, and the stretcher
does not arm again until hit has been low for 4 to 10 us (50 nA into 0.5 pF), whatever rst does.
A full-scale pulse keeps chg at least 0.47 V under vdd at ss_cold. A first timer of 0.4 pF gave
only 3.2 us of hold-off at ff_hot against the 1.7 us between the two hits, so it is 0.5 pF. On the
schematic at tt and ff_hot the stretcher's loop margins, droop, linearity, late photon and the
held error of 16 seeds at tt (worst 0.430 mV against 0.439 mV before) are unchanged within 0.3 deg
and 0.01 mV. The cost is that a photon within the hold-off after an overload's last hit is not
armed, and a reset in the first 0.3 us of an overload, before chg pins, is not covered.

We also found that the 274 e- photon reads 2.3% under its shaped peak at ss_cold with no overload
at all (0.27 mV of read-back residue, which ``small_held_error`` judges on the bus), so the
``overload`` bench judges each photon against the same photon held before the overload.

Threshold centre with new mismatch draws
----------------------------------------

The test switches, the test capacitor and the overload latch add devices, so every seed got new
draws (see above). The first whole run on the new netlist gave a mean untrimmed trip point of
179.2, 203.3 and 164.1 e- at tt, ss_cold and ff_hot, with a spread of 70.8, 81.4 and 64.6 e- rms,
so ``threshold_centre`` (110 to 190 e-) missed at ss_cold. On the old draws the same rows had given
146.5, 165.3 and 134.7 e- with 122.0, 137.8 and 111.8 e- rms, so the move of the mean is the
30 to 40 e- that a new set of draws brings.

The attempts, each from the trim bench of a run of ``.ci/run`` on a clean clone (the first run
was stopped after its trim bench, the second ran whole):

- The new netlist as it was: 179.2, 203.3 and 164.1 e-.
- The series pair of the trim DAC's mid-scale source at twice the width, one LSB in place of half
  of one, which the first centring fix (above) found to lower every trip point by about 1 mV. The
  pair keeps its place in the netlist, and the spreads (70.7, 81.3 and 64.6 e- rms) show that the
  draws stayed the same. The mean moved by only 3.4, 4.4 and 3.6 e-, to 175.8, 198.9 and 160.5 e-,
  so ss_cold still misses by 8.9 e-. Why the extra half LSB moves the trip point five times less
  than the first one has not been found.

The row stands in ``signoff/pending`` with its best figure. The trimmed spread stays met (10.6 to
11.6 e- rms) and every seed still takes a 274 e- photon at its trimmed code, so the codes reach
every seed. The repair of the untrimmed spread reworks the offset terms and the centring.

Ideal meter in the CSA cell
---------------------------

Once the CSA core was simulated from its extraction, Mf lost its schematic name, so the noise
bench read the feedback current through a 0 V source that ``cells/csa.spice`` placed between
csa_amp and csa_core. The product netlist of the channel therefore carried an ideal source that
no layout has, and nothing in ``tests/`` looked for one. Fix: the cell joins the two leaf cells
directly, and ``benches/noise.sp`` defines its own copy of ``csa`` with the meter ahead of the
channel, since ngspice keeps the first definition of a subcircuit. ``tests/test_noise.py`` holds
that copy to the cell, and ``tests/test_cells.py`` fails on any source, switch or behavioural
element in ``cells/``. The trim bench no longer leaves the meter's far side out of its node sets.

Every bench of ``signoff/faixel.toml`` was run at tt with ``signoff sim`` (extracted core, the
seeds of each row) before and after the change. The noise bench, which keeps the meter, gave the
same figures to every printed digit. The 16 trim seeds gave the same codes, trip points and
untrimmed trip points, so the mismatch draws did not change. Elsewhere the time steps changed a
little: ready went from 621.4 to 620.9 us, small_held_error from 0.267 to 0.273 mV, test_charge
from 0.9491 to 0.9492%, droop from 0.00057 to 0.00055% and test_offset from 0.00025 to
0.00029 e-. The worst figure of every other row at tt stayed the same to the printed digits.

The whole run of ``.ci/run`` on a clean clone that followed kept every row's status. Against the
whole run before the change, test_charge at ss_cold read 0.35% in place of 1.95%, with the 150 e-
pulse now its worst. The meter carried no voltage, so that figure moves by more than a percent
with the solver's steps alone. The held shifts after the overload moved by at most 0.05 points,
and the ends of the ready ranges by at most 2 us.
