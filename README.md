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
continuous reset system" (De Geronimo and O'Connor). Mf, Mz and the gate driver Ms share one
n-well and the CSA output as their source, so an offset between the CSA input and the pole-zero
node lands on the drains, where it matters little.

## Block diagram

```
             por
 anode ──┬──► csa ──pz──► shaper ──sh──┬──► disc ──► hit
 (det)   │  Cf Mf Mz Cpz   stage 1, 2  │     ▲ vth, itrim ◄── tdac ◄── trim[3:0]
 40 fF   │  Ms            baseline     ├──► stretcher ──hold──► buffer ──► bus (1 pF)
 ileak   │                holder       │     ▲ hit, rst ──► peak  ▲ sel, probe
         │                             └──────────────────────────┘ (probe: sh)
 bias ───┴── 1 uA into each block, and por
```

| Cell | File | Ports | Function |
|---|---|---|---|
| bias | cells/bias.spice | ib_csa ib_shaper ib_disc ib_tdac ib_stretcher ib_buffer por vdd vss | beta multiplier with start-up, 1 uA sunk from each block, power-on pulse |
| csa | cells/csa.spice | in out pz por vdd vss ib | lvt PMOS folded cascode, Cf 20 fF, Mf, Ms, 100 Mz, 100 Cpz units |
| shaper | cells/shaper.spice | pz sh vbl por vdd vss ib | CR stage, RC stage (gain 5.7), baseline holder with a fast mode under por |
| disc | cells/disc.spice | sh vth itrim hit vdd vddd vss ib | continuous-time comparator, 1.2 mV hysteresis |
| tdac | cells/tdac.spice | trim0 trim1 trim2 trim3 itrim vdd vddd vss ib | 4-bit threshold trim, about 2 mV a step, code 8 at mid-scale, a higher code raises the threshold |
| stretcher | cells/stretcher.spice | sh hit rst hold peak vbl vdd vddd vss ib | peak detector on 2 pF, armed on the rising edge of hit, peak from its own decision |
| buffer | cells/buffer.spice | hold sh probe sel bus vdd vddd vss ib | lvt PMOS follower and bus switch |
| channel | cells/channel.spice | in bus hit peak rst trim0 trim1 trim2 trim3 sel probe vth vbl vdd vddd vss | top level, no devices |

Test injection (testinj) and its probe mode are not built yet.

## Results

Every figure below is from the schematic (cells/*.spice with the estimated wire loads),
simulated by one whole `signoff run signoff/faixel.toml` at the corners of the locked limits: tt (1.8 V,
27 C), ss_cold (ss, 1.7 V, -20 C, high R and C) and ff_hot (ff, 1.9 V, 60 C, low R and C).
Nothing here is from an extracted layout, and no model exists yet. Rows that are not met are
listed with their reasons in `signoff/pending`, which CI prints.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical, function: 1616 e- shaped, discriminated, held and flagged | 1 | 1 (peak 77.1 mV at 1.02 us, held within 0.02%) | no operating point | 1 (82.9 mV at 0.83 us) | met at tt and ff_hot |
| enc (e- rms, 40 fF, 5 pA, at -20 C and 60 C) | at most 30 | 21.4 and 24.2 | 22.2 and 24.6 | 21.0 and 28.5 | met |
| pz_undershoot (% of peak, 8400 e-, 0, 5 and 20 pA) | at most 1 | 0, 0, 0 | 0, 0, no operating point | 0, 0, 0 | open at ss_cold 20 pA |
| linearity (% of full scale, 840 to 8400 e-) | at most 1 | 0.147 | ngspice error | 0.420 | open at ss_cold |
| droop (% of full scale over 20 us, 60 C) | at most 0.5 | 0.0005 | 0.0004 | 0.0005 | met |
| threshold_spread (e- rms after trim, 16 seeds) | at most 20 | 13.7 on 13 seeds | 8.9 on 8 seeds | 11.2 on 11 seeds | open, seeds without a value |
| threshold_spread_untrimmed (e- rms, reported) | none | 96.3 on 13 seeds | | | reported |
| power (uW) | at most 300 | 264.6 | | | met |
| stability (smallest phase margin, deg) | at least 45 | 54.2 | 56.5 | 54.4 | met |
| startup (us after the ramp, 1 us and 100 us ramps) | at most 20 | 3.3 and 0 | 5.6 and 0 | 2.3 and 0 | met |
| model_agreement, enc_model, line_width, sequencer and flow rows | | | | | not built |

The project's own rows, from the design review:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| small_pulse (274 e- over 16 seeds at tt) | 1 on every seed | 6 of 16 | | | open |
| reset_inside | 1 | 1 | no operating point | 1 | open at ss_cold |
| reset_after | 1 | 1 | no operating point | 1 | open at ss_cold |
| pileup | 1 | 1 | no operating point | 1 | open at ss_cold |
| late_photon (274 e- 2 ms after rst, 60 C) | 1 | 1 | 1 | 1 | met |
| detector_current (% from ileak) | at most 5 | 0.12 at most | 0.09, 0.02, no operating point | 0.14 at most | open at ss_cold 20 pA |
| pz_offset (% of peak, 2 mV offset at 20 pA, reported) | none | 0 | | | reported |

The phase margins per loop at tt are 147 deg (CSA), 148 deg (stage 1), 54 deg (stage 2),
85 deg (baseline holder) and 70 deg (stretcher at its 4 nA kept-alive current), from
`signoff sim signoff/faixel.toml stability --corner tt` (schematic). The noise bench at tt and
60 C (`signoff sim signoff/faixel.toml noise --corner tt`, schematic) gives these shares of the
output noise power: detector 9%, M1 12%, fold and load sources 18%, Mf, Mz and Ms 3%, R1 8%,
stage-1 devices 13%, the rest 36%.

The plot shows one 1616 e- photon at every stage at tt, from `make show` (schematic).

![1616 e- at every stage](doc/chain_tt.png)

## Getting started

The project needs the sky130A PDK under `$PDK_ROOT`, ngspice 45, Python 3 with the packages in
`requirements.txt`, and the sign-off command `signoff`, which judges every row of the
specification. The last line of a `signoff run` is its verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do the set-up and the checks:

```
make show      # the channel at typical, 1616 e- at every stage, doc/chain_tt.png
.ci/run        # what CI runs: installs the packages, then make check
```

`make check` builds the gm/ID tables (`make gmid`, into `build/gmid/`), runs the tests of the
project's own measurements (`make test`, pytest) and then the whole sign-off
(`make signoff`). One bench at one corner runs with
`signoff sim signoff/faixel.toml BENCH --corner tt`.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the channel top |
| benches/ | ngspice decks of the benches, the detector model, and the Python that measures them |
| benches/stability/ | one deck a feedback loop, cut by `benches/stability.py` |
| gmid/ | the gm/ID sweep and its tables |
| signoff/ | the locked limits, the configuration, the pending list |
| tests/ | pytest cases of every measurement, inputs in tests/cases/ |
| doc/ | design review, design failures, the plot |

## Documents

- `doc/design_review.rst`: the faults found in the plan, with the test or run of each.
- `doc/failures.rst`: each design failure met so far, with its cause and fix.
- The reference document of the field is "The Sparse Readout RIGEL Application Specific
  Integrated Circuit for Pixel Silicon Drift Detectors in Soft X-Ray Imaging Space
  Applications" (Gandola et al.), Table 1 and section 2.1.
