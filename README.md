# Faixel

Faixel is one readout channel of a SKY130 pixel chip for a silicon drift detector in a space
soft X-ray spectrometer. It takes the charge of one photon from the detector anode, from 274 e-
(1 keV) to 8400 e- (30.7 keV), shapes it with a 1 us CR-RC filter, flags it against a trimmed
threshold, holds its peak and puts the held value on the row bus. The circuits are hand-written
SPICE subcircuits on the sky130A PDK, one block a file, sized from gm/ID tables that the project
generates in ngspice.

What sets the channel apart is the CSA's continuous reset. The feedback transistor Mf runs in
weak inversion and carries the detector leakage (0 to 20 pA). Its pole, with its large-signal
nonlinearity, is cancelled in the pole-zero network by 100 separate copies of Mf (Mz) beside
100 unit capacitors (Cpz = 100 Cf), after "A CMOS detector leakage current self-adaptable
continuous reset system" (De Geronimo and O'Connor). Mf, Mz and the gate driver Ms are
standard-VT PMOS that share one n-well and the CSA output as their source, so an offset between
the CSA input and the pole-zero node lands on the drains, where it matters little. Ms sets the
common gate about 140 to 175 mV under Mf's own level, so Mf stays saturated, and a unity-gain OTA
copies that level onto the 100 Mz gates, so the gate does not follow the CSA output after a
photon.

## Block diagram

```
                  csa
             ┌──────────────────┐ por
 anode ──┬──►│ csa_amp   csa_core│──pz──► shaper ──sh──┬──► disc ──► hit
 (det)   │   │ M1, fold, Cf Mf Ms│        stage 1, 2   │     ▲ vth, itrim ◄── tdac ◄── trim[3:0]
 40 fF   │   │ load,     100 Mz  │        baseline     ├──► stretcher ──hold──► buffer ──► bus (1 pF)
 ileak   │   │ gate OTA  100 Cpz │        holder       │     ▲ hit, rst ──► peak  ▲ sel, probe
         │   │           Ct 3 fF │                     └──────────────────────────┘ (probe: sh)
         │   └────────────▲─────┘
         │                tp ◄── testinj ◄── test_en, test_in
 bias ───┴── 1 uA into each block, and por
```

| Cell | File | Ports | Function |
|---|---|---|---|
| bias | cells/bias.spice | ib_csa ib_shaper ib_disc ib_tdac ib_stretcher ib_buffer por vdd vss | beta multiplier with start-up, 1 uA sunk from each block, power-on timer (por) without a latch |
| csa | cells/csa.spice | in out pz tp por vdd vss ib | csa_amp and csa_core |
| csa_amp | cells/csa_amp.spice | in out g gset vrep por vdd vss ib | lvt PMOS folded cascode, bias and gate filters, common-gate OTA, slow release of the gate after por |
| csa_core | cells/csa_core.spice | in out pz g gset vrep tp vss | Cf 20 fF, Mf, Ms, 100 Mz (pfet_01v8, 1.05/15), 100 Cpz units, test capacitor Ct (one 1.07 x 1.07 um MIM, about 3 fF, bottom plate on tp); drawn by `layout/csa_core.tcl` |
| shaper | cells/shaper.spice | pz sh vbl por vdd vss ib | CR stage, RC stage (gain 5.7), baseline holder with a fast mode that ends on its own later timer |
| disc | cells/disc.spice | sh vth itrim hit vdd vddd vss ib | continuous-time comparator, 1.2 mV hysteresis |
| tdac | cells/tdac.spice | trim0 trim1 trim2 trim3 itrim vdd vddd vss ib | 4-bit threshold trim, about 2 mV a step, code 8 at mid-scale, a higher code raises the threshold |
| stretcher | cells/stretcher.spice | sh hit rst hold peak vbl vdd vddd vss ib | two-phase peak detector on 1 pF that reads its store back through the same pair, armed on the rising edge of hit, peak from its own decision; between pulses a slow loop sets the store's clamp level so that hold reads VBL |
| buffer | cells/buffer.spice | hold sh probe sel bus vdd vddd vss ib | lvt PMOS follower and bus switch; probe puts sh on the follower in place of hold |
| testinj | cells/testinj.spice | test_in test_en tp vddd vss | plate switches of Ct: tp on test_in while test_en is high, on vss while it is low, from one complementary enable pair |
| channel | cells/channel.spice | in bus hit peak rst trim0 trim1 trim2 trim3 sel probe test_en test_in vth vbl vdd vddd vss | top level, no devices |

## Power-up and readout

The supply must rise from 0 V to its level within 100 us. The power-on timer (por) starts with
the bias core and covers a ramp of that length, which the `startup` bench runs beside a 1 us
ramp. On a slower ramp por ends while the supply is still low, the filtered mirror gates keep
the levels they sampled, and the channel stays dead. With 5 pA, 1 ms ramps at tt, ss_cold and
ff_hot and a 300 us ramp at ff_hot left sh on a rail or far from its baseline, and a 1616 e-
photon milliseconds after the ramp gave neither a hit nor a flag.

The timer has no latch, and a short loss of supply does not empty its capacitor, so por does not
fire again. After a dip below 1.7 V or an interruption, the channel must be powered down and
ramped again from 0 V. A 10 us interruption at tt, and a 20 us dip to about 1 V at tt and
ff_hot, left the channel dead (a 1616 e- photon 1.1 ms later was neither held nor flagged). The
off time that is long enough has not been measured.

The ramp, dip and interruption figures above come from scratch runs of the channel that are not
kept in the project, and whether they simulated the extracted or the schematic CSA core was not
recorded. The 100 us ramp is the `startup` bench's, on the extracted core.

The peak latch can power up set, and the stretcher then does not arm until rst, so rst must be
pulsed once after power-up, before the first photon.

`peak` rises on the stretcher's decision, before the store has been read back onto hold. Hold
and the bus are valid from 2 us after the shaped peak, not at the rising edge of `peak`. At that
edge the bus still reads the idle level, and half a microsecond later a full-scale value is
still far below its final level. The benches read the held value from 2 us after the shaped
peak (`droop`) and 8 us after the photon (`linearity`).

## Test mode

A tester fires a test pulse by holding `test_in` at a DC level Vt and pulling `test_en` low. While
`test_en` is high the plate of Ct follows `test_in`, and on the falling edge it returns to vss, so
Ct·Vt of electrons leave the CSA input as a photon's would. No switch touches the input node. The
rising edge before each pulse injects the same charge of the other sign, which the channel shapes
as a negative lobe, so the two edges must be at least 10 us apart. A tester that steps `test_in`
itself with `test_en` held high gives the same charge.

| Charge (e-) | Vt at the nominal Ct (mV) |
|---|---|
| 150 | 8.0 |
| 1616 | 86 |
| 8400 | 449 |

Ct is a small unit dominated by its perimeter, so it moves by +29% and -24% over the MIM corners
(kit model, 3.86 fF at ss_cold and 2.25 fF at ff_hot against 2.98 fF at tt) and its mismatch is
about 2.7%. On the extracted core the wiring adds 0.27 fF between tp and `in`, so the plate couples
3.25 fF into the input at tt (4.13 fF at ss_cold, 2.53 fF at ff_hot). The `testmode` bench measures that coupling at each corner on a
second core in the same deck, its plate on a ramp and its input held, and compares every test
charge with it. The tester therefore calibrates Vt per chip at two levels against
known lines, which also removes the offset between the channel's vss and the tester's ground
(19 e- per mV). With `probe` high, the buffer puts sh on the bus in place of the held value, so the
shaped pulse can be seen through the same follower and bus switch. Probe and sel are static in
test mode.

## CSA core layout

Only `csa_core` is drawn. `make layout` runs `layout/csa_core.tcl` in Magic, which places the
kit's own devices with `magic::gencell` and draws the straps, and writes
`build/layout/csa_core.gds`. The 101 MOS units stand in three rows in one n-well on `out`, with Mf
at the centre of the middle row and a dummy at each row end, and Ms beside the rows in the same
well. Above them a 13 x 13 array of MIM units holds Cf at the centre, the 100 Cpz units and a
ring of dummies. Every bottom plate is on `out`, pz runs on metal4 between the columns, and `in`
is a via stack from the Mf drain to Cf's top plate. The two channels beside Cf are 2.4 um wider
than the others, so the array stays symmetric about Cf and the left one holds the test capacitor
Ct under the `in` stack. `in` reaches Ct's top plate through 1.7 um of metal4 and crosses no pz
strap, and `tp` runs down the channel to the bottom edge. The kit's MIM generator floors w and l at
2 um and silently draws a 2 x 2 um unit below that, so the script lowers its floor to the 1 um of
the kit's minimum MIM width. The cell is 94.9 x 62.6 um (5935 um2).
`signoff/csa.toml` judges its DRC (Magic and the kit's KLayout deck), its LVS (netgen) and the
ENC of the channel with the extracted core, and `signoff/faixel.toml` simulates the extracted
core in every bench. The plot is made by `make layout-plot`.

![csa_core layout](doc/csa_core_layout.png)

## Results

The figures below come from a run of `.ci/run` (`make check`, both configurations whole) on a
clean clone of the commit that added the power-up section above. The last circuit change before
it took the 0 V meter of the feedback current out of the csa cell. The run used the corners of
the locked limits: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, high R and C) and ff_hot (ff,
1.9 V, 60 C, low R and C), except where a row says otherwise. The CSA core is simulated from its
extracted layout in every bench, and every other block from its schematic. No model exists yet.
Rows that are not met are listed with their reasons in `signoff/pending`, which CI prints.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical, function: 1616 e- shaped, discriminated, held and flagged | 1 | 1 | 1 | 1 | met |
| enc (e- rms, 40 fF, 5 pA, at -20 C and 60 C) | at most 30 | 22.9 and 25.6 | 23.6 and 26.1 | 22.7 and 25.3 | met |
| enc_extracted (`signoff/csa.toml`, the same runs) | at most 30 | 22.9 and 25.6 | 23.6 and 26.1 | 22.7 and 25.3 | met |
| pz_undershoot (% of peak, 8400 e-, 0, 5 and 20 pA) | at most 1 | 0.00, 0.18, 0.42 | 0, 0.13, 0.32 | 0.00, 0.16, 0.30 | met |
| linearity (% of full scale, 840 to 8400 e-) | at most 1 | 0.03 | 0.05 | 0.20 | met |
| droop (% of full scale over 20 us from 2 us after the shaped peak, 60 C) | at most 0.5 | 0.0005 | 0.0006 | 0.0006 | met |
| threshold_spread (e- rms after trim, 16 seeds) | at most 20 | 10.6 | 10.9 | 11.7 | met |
| threshold_spread_untrimmed (e- rms, reported) | none | 70.7 | 81.3 | 64.6 | reported |
| power (uW) | at most 300 | 272.5 | | | met |
| stability (smallest phase margin, deg) | at least 45 | 50.0 | 52.4 | 50.8 | met |
| startup (us after the ramp, 1 us and 100 us ramps) | at most 20 | 3.8 and 0 | 5.2 and 0 | 2.8 and 0 | met |
| pz_undershoot_spread (20 pA, 16 seeds at tt, reported) | none | 0.23 rms | | | reported |
| model_agreement, enc_model, line_width, sequencer and flow rows | | | | | not built |

The project's own rows, from the design review, from the same run. In brackets: the held shift
of the 1616 and 274 e- photons after the overload against the same photons before it. The
plate's coupling to `in` that test_charge compares with was 3.25, 4.13 and 2.53 fF.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| ready (us after the ramp, 0 and 5 pA, both ramps) | at most 1000 | 581 to 621 | 675 to 704 | 423 to 475 | met |
| startup_function (1616 e- after the ramp) | 1 | 1 | 1 | 1 | met |
| baseline (V, 0, 5 and 20 pA) | 0.249 to 0.251 | 0.2506 | 0.2506 to 0.2507 | 0.2505 | met |
| threshold_centre (mean untrimmed trip point, 16 seeds) | 110 to 190 e- | 175.8 | 198.9 | 160.5 | missed at ss_cold, pending |
| small_pulse (274 e- at each seed's trimmed code, 16 seeds at tt) | 1 on every seed | 16 of 16 | | | met |
| small_held_error (274 e- on the bus, 16 seeds at tt) | at most 0.6 mV | 16 of 16, worst 0.27 | | | met |
| reset_inside, reset_after, pileup | 1 | 1 | 1 | 1 | met |
| late_photon (274 e- 2 ms after rst, 60 C) | 1 | 1 | 1 | 1 | met |
| photon_sequence (274 to 8400 e-, rst after each) | 1 | 5 of 5 | 5 of 5 | 5 of 5 | met |
| photon_sequence_step (2 and 20 ns step at tt) | 1 | 5 of 5 at both | | | met |
| detector_current (% from ileak) | at most 5 | 0.12 at most | 0.09 at most | 0.14 at most | met |
| pz_residue_spread (% of peak, 20 pA, 16 seeds, reported) | none | 0.50 rms | | | reported |
| pz_undershoot_worst (% of peak, 20 pA, 16 seeds, stretch row) | at most 1 | 0.82 | | | met |
| pz_offset (% of peak, 2 mV offset at 20 pA, reported) | none | 0.42 | | | reported |
| test_charge (largest error of 150, 1616 and 8400 e- test pulses against Ct·Vt, %) | at most 3 | 0.95 | 0.35 | 0.96 | met |
| test_edges (no hit on a rising edge of test_en, one hit and flag on each falling edge) | 1 | 1 | 1 | 1 | met |
| test_offset (charge of a test_en pulse at Vt = 0, e-) | at most 1.5 | 0.0003 | 0.0034 | 0.0002 | met |
| probe (bus reading of the shaped peak against the shaped peak, %) | at most 5 | 1.70 | 1.89 | 1.69 | met |
| overload_recovery (1616 and 274 e- after 84000 e- and a reset, held within 2% of the same photons before it, and flagged) | 1 | 1 (-0.04, -0.17%) | 1 (-0.08, -0.11%) | 1 (+0.31, +0.34%) | met |

The CSA runs at an open-loop gain of about 1260, 1480 and 370 at 1 kHz (tt, ss_cold, ff_hot,
scratch AC decks of the schematic), so the charge that its input keeps no longer returns as a
tail. The residue that is left is an undershoot set by the wiring of the drawn core, which adds
about 3% to Cpz (234 fF from pz to out). VSD(Mf) at 5 pA is 155 to 165 mV at tt, 146 to 155 mV
at ss_cold and 165 to 172 mV at ff_hot (-20 C and 60 C), and the noise groups outside the named
ones stay under 1.1% of the output noise power (`noise` bench of the same run). The one-device
deck `benches/mf_noise.sp` gives Mf's .noise in saturation at about a tenth of 2qI, so the ENC
above reads about 3% low at ff_hot. The plot shows one 1616 e- photon at every stage at tt, from
`make show` on the commit before the meter left the csa cell (extracted CSA core with Ct,
schematic elsewhere).

![1616 e- at every stage](doc/chain_tt.png)

The crossings of the ranges that the locked corners leave out (ss at 60 C, ff at -20 C, ff at
60 C with 1.7 V, sf and fs, high R and C with ff, low with ss) are run outside CI by
`make crossed` (`benches/crossed.toml`), which records its results, failures too, in
`doc/crossed_corners.txt`. Its last run was made before the test capacitor, the test switches,
the overload hold-off and the trim DAC's new mid-scale source, and `make crossed` has not been
run since, so its record and the misses below are of that circuit. That run (extracted core,
2 seeds where a row has samples, 16 seeds for the trim search) meets pz_undershoot, power, stability, startup,
late_photon, detector_current, threshold_spread (19.4 e- rms at worst, at ff_rc_high) and
threshold_centre (132 to 171 e-) at every crossing. It misses these, each listed in
`signoff/pending` with its attempts in `doc/failures.rst`:

- startup_function at ss_hot, ff_rc_high and ss_rc_low, where the pulse peaks 1.30, 1.42 and
  0.749 us after injection. The peaking time follows the kit's RC product, which spans more than
  the 0.75 to 1.3 us of the function check, so the channel would need a peaking-time trim.
- ready at sf, fs, ff_rc_high and ss_rc_low (sh 1.3 to 3.9 mV off at the end of the run).
- baseline at ss_hot (1.24 mV above VBL).
- small_pulse on one of 16 seeds at ss_rc_low (held 21% low).
- no operating point in one startup seed at sf, and no tracking-loop gain in the stability deck
  on one seed at ff_rc_high.

## Getting started

The project needs the sky130A PDK under `$PDK_ROOT`, ngspice 45, Magic (with netgen and KLayout
for the sign-off's DRC and LVS), Python 3 with the packages in `requirements.txt`, and the
sign-off command `signoff`, which judges every row of the
specification. The last line of a `signoff run` is its verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do the set-up and the checks:

```
make show      # the channel at typical, 1616 e- at every stage, doc/chain_tt.png
.ci/run        # what CI runs: installs the packages, then make check
```

`make check` builds the gm/ID tables (`make gmid`, into `build/gmid/`), runs the tests of the
project's own measurements (`make test`, pytest), draws the CSA core (`make layout`) and then
runs the whole sign-off of both configurations (`make signoff`): `signoff/csa.toml` for the drawn
core and `signoff/faixel.toml` for the channel. One bench at one corner runs with
`signoff sim signoff/faixel.toml BENCH --corner tt`. `make crossed` runs the crossed corners,
outside CI. The planted faults `tests/faults/blh_lvt_mirror.patch` (circuit, caught by the
baseline row) and `tests/faults/pz_strap_through_in.patch` (layout, caught by LVS) are run by
the sign-off's faults check.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the channel top |
| benches/ | ngspice decks of the benches, the detector model, the shared node set guesses, the crossed-corner configuration, and the Python that measures them |
| benches/stability/ | one deck a feedback loop, cut by `benches/stability.py` |
| gmid/ | the gm/ID sweep and its tables |
| layout/ | the Magic script of the CSA core and its plot |
| signoff/ | the locked limits, the two configurations, the pending list |
| tests/ | pytest cases of every measurement, inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review, design failures, the plots |

## Documents

- `doc/design_review.rst`: the faults found in the plan, with the test or run of each.
- `doc/failures.rst`: each design failure met so far, with its cause and fix.
- The reference document of the field is "The Sparse Readout RIGEL Application Specific
  Integrated Circuit for Pixel Silicon Drift Detectors in Soft X-Ray Imaging Space
  Applications" (Gandola et al.), Table 1 and section 2.1.
