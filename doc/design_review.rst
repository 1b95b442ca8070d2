Design review
=============

The plan was reviewed before design work by reading the specification and the plan and working
concrete cases through it. The table keeps each fault found, its failing case, its severity, the
fix taken into the design, and the test or run that covers it. Status is that of the whole
``signoff run signoff/faixel.toml`` on the schematic whose figures ``README.md`` gives.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - Regular-VT PMOS need VSG of 1.0 to 1.25 V at uA, so at ss_cold the follower and the
       stretcher OTA clip once the hold node passes about 0.4 V, and the linearity row fails.
     - high
     - Input, follower, OTA and comparator pairs, Mf, Mz and Ms are low-VT PMOS. VBL is 0.25 V.
     - ``linearity`` holds 8400 e- on the hold node and the bus and prints both levels; ``chain``
       prints the node levels of the operating point.
     - 0.32% at tt, 0.03% at ss_cold, 0.65% at ff_hot
   * - 2
     - With Mf and Mz sourcing into two different virtual grounds, their ratio moves 3.9% per mV
       of offset, so a 2 mV offset gives 1.2% undershoot at nominal matching.
     - high
     - Mf, Mz and Ms share one n-well and the CSA output as source, so the offset lands on the
       drains. The stage-1 input device is one of the four CSA input devices.
     - ``pz`` at 0, 5 and 20 pA; ``pz_undershoot_spread`` over 16 seeds; ``pz_offset`` with
       2 mV on the stage-1 input device.
     - 0% at every corner and leakage, 0% with the offset run
   * - 3
     - A SPICE diode follows temperature (5 pA becomes 480 pA at 60 C) and GMIN adds 1 pA per
       volt, so the leakage rows test the wrong current.
     - high
     - Detector diode with EG = 0 and XTI = 0, GMIN lowered to 1e-15 S, DC anode current
       printed by every bench that uses the detector.
     - row ``detector_current`` (at most 5% from ileak, 1 pA floor) at every corner.
     - met at every corner
   * - 4
     - The noise of the fold and load current sources, and of their references, is referred to
       the input through gm1 and was missing from the budget.
     - high
     - Long sources (L = 4 um), a filtered gate on every mirrored source of the CSA and stage 1.
     - ``noise`` prints the share of every device and of each budget group.
     - fold and load 18% of the noise power at tt, 60 C
   * - 5
     - After a supply ramp the CSA input is held by capacitance alone and takes about 40 ms to
       settle at 0 pA.
     - high
     - por from the bias block pulls the common gate low and puts the baseline holder in a fast
       mode.
     - ``startup`` at 0 pA for 1 us and 100 us ramps prints time_us and ready_us.
     - time_us met; see finding 12
   * - 6
     - The peak detector loop has a pole at Ic/(n UT Chold), so a small pulse is tracked with
       25 degrees or less of phase margin.
     - medium
     - A kept-alive charging current in the stretcher.
     - ``stability`` includes the stretcher at its smallest tracking current; ``linearity``
       includes 840 e-.
     - 70 deg at 4 nA, met at every corner
   * - 7
     - A peak flag from a second comparison against the held value puts two offsets against a
       13.7 mV peak at 274 e-.
     - medium
     - ``peak`` comes from the peak detector's own decision.
     - ``chain`` 274 e- case; own row ``small_pulse`` over 16 seeds.
     - 16 of 16 seeds held and flagged at their trimmed codes (trim bench)
   * - 8
     - A stretcher armed by the level of hit re-arms after a reset inside the time over
       threshold, and a pile-up pulse raises a held value under a valid flag.
     - medium
     - Arming on the rising edge of hit while rst and peak are low.
     - ``chain`` cases and own rows ``reset_inside``, ``reset_after``, ``pileup``.
     - reset_after and pileup met; reset_inside open at ff_hot (pending)
   * - 9
     - Between a reset and the next photon the hold node floats, and leakage lifts it above a
       small peak within a fraction of a millisecond at 60 C.
     - high
     - The hold node is clamped to VBL whenever the stretcher is neither armed nor holding.
     - ``late``: 274 e- 2 ms after rst at 60 C; own row ``late_photon``.
     - met at every corner
   * - 10
     - A channel with a large negative offset has hit stuck high at the low trim codes, and a
       search that counts rising edges reads that as no hits.
     - high
     - Trim search judges hit as a level, before and after each pulse, and the code direction
       is fixed (a higher code raises the threshold).
     - ``trim`` bench finds a trip point below the baseline with negative charge; the sequencer
       and the model are not built yet, and the rule stands in ``signoff/pending``.
     - not built yet
   * - 11
     - The gate capacitance of the common gate feeds a displacement current through Ms into the
       stage-1 virtual ground, which nothing cancels.
     - medium
     - Ms sits on its own decoupled replica of the input level, outside the signal path.
     - ``pz`` at 20 pA includes the common gate.
     - 0% at every corner

Review of the first cut
-----------------------

The first cut was reviewed from its measured figures (one whole ``.ci/run``, a supply-ramp run at
tt, and pulse sequences at tt), and the revised plan by a fresh reading of the plan and the
cells. Status is that of the whole run named in ``README.md``, with the extracted CSA core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 12
     - After a 1 us ramp at 0 pA por fell at 3.4 us with the CSA input 0.43 V low, the common
       gate rose above the CSA output and the input never came back.
     - high
     - por from a timer without a latch (75 to 178 us after the ramp), a slow release of the
       common-gate pull-down, and a second, later end of the holder's fast mode.
     - ``startup`` at 0 and 5 pA, both ramps, every corner: own rows ``ready`` and
       ``startup_function``.
     - met: ready 419 to 705 us, startup_function everywhere
   * - 13
     - At ss_cold several benches and seeds reached no operating point without the transient
       fallback.
     - high
     - The power-on detector and its keeper were the second DC state; the timer has none, every
       latch starts with rst high, and the guesses live in ``benches/nodesets.spice``.
     - every bench and seed at every corner gives its figures.
     - every bench and seed gives its figures at every corner
   * - 14
     - Mf left saturation at ff_hot and 60 C and made a third of the noise.
     - high
     - Standard-VT Mf, Mz and Ms, VSD(Mf) set by the Ms-to-Mf density ratio.
     - ``noise`` prints ``vsd_mf_mv`` and each group's share at every corner and both
       temperatures.
     - VSD 146 to 172 mV; ENC 22.4 to 25.6 e- on the extracted core, met
   * - 15
     - The untrimmed trip point averaged 15 to 100 e- against 150 e-, and some seeds fell outside
       the trim range.
     - high
     - Baseline holder with a standard-VT return mirror (baseline within 1 mV of VBL); vth set
       per corner from the nominal channel's baseline; search from the first quiet code.
     - own rows ``baseline`` and ``threshold_centre``; ``threshold_spread`` on every seed.
     - baseline within 0.7 mV and spread 10.6 to 11.7 e- rms, met; untrimmed mean 160.5 to
       198.9 e-, missed at ss_cold after new mismatch draws (``signoff/pending``)
   * - 16
     - Small pulses failed over mismatch: a flag without its value, a seed that never fired, a
       seed held 20% high.
     - high
     - Two-phase stretcher that reads its store back through the same pair; 274 e- judged at each
       seed's trimmed code.
     - own rows ``small_pulse`` (trim bench) and ``small_held_error`` (chain, on the bus).
     - small_pulse 16 of 16; small_held_error 16 of 16, worst 0.27 mV, met
   * - 17
     - Pole-zero undershoot spread of 0.5% rms at 20 pA from one small Mf.
     - medium
     - Mf of 6.25 times the gate area at the same W/L, copied by every Mz.
     - ``pz_undershoot_spread``, ``pz_undershoot_worst`` and ``pz_residue_spread`` over 16 seeds.
     - worst seed 0.82% undershoot; residue 0.50% rms
   * - 18
     - The kit's model gives Mf less noise than 2qI.
     - medium
     - Recorded; the model takes 2qI for Mf.
     - ``benches/mf_noise.sp``, recorded in ``doc/failures.rst``.
     - about a tenth of 2qI in saturation
   * - 19
     - An lvt Mf carries 33 pA at VSG = 0 at ff and 60 C, so VSD collapses.
     - high
     - Standard-VT reset devices.
     - ``noise`` prints VSD(Mf) at every corner and both temperatures.
     - standard-VT, VSD at least 139 mV
   * - 20
     - During por the Mz tie the CSA output to stage 1's virtual ground, and the fast mode trims
       stage 2 for that state.
     - high
     - The fast mode ends on a second timer after the gate release.
     - ``startup`` prints stage 1's output, sh and the common gate at each power-on edge.
     - printed; see finding 12
   * - 21
     - A series-parallel Mf copied 100 times would double the transistor count and CI time.
     - medium
     - One device per unit at 6.25 times the area.
     - ``pz_undershoot_worst``; CI time in the closing notes.
     - met; CI time in the closing notes
   * - 22
     - A stretcher at 1 mV rms still fails a 274 e- photon on some seeds.
     - medium
     - Held error at most 0.6 mV including its systematic part, measured on the bus. Between
       pulses a slow loop sets the store's clamp level so that hold reads VBL.
     - own row ``small_held_error``.
     - 16 of 16 within 0.6 mV, worst 0.27 mV, met
   * - 23
     - The MIMs were written with the top plate on the CSA output.
     - medium
     - ``XCf in out`` and ``XCpz<i> pz out``.
     - LVS of ``csa_core`` in ``signoff run signoff/csa.toml``.
     - netgen matches 204 devices and 8 ports (with Ct and tp)
   * - 24
     - A photon tracked to its peak was lost after disarming, depending on its history and on the
       simulator's step.
     - high
     - Latches forced at full strength and kept by weak keepers; disarming waits for a settled
       peak latch.
     - own rows ``photon_sequence`` (every corner) and ``photon_sequence_step`` (2 and 20 ns).
     - met: 5 of 5 photons at every corner, and at 2, 5 and 20 ns at tt
   * - 25
     - A CR-RC fit of the AC transfer misplaces the shaped peak by 2 to 9%, because the shaper is
       two 0.87 us stages with about 0.13 us of amplifier lag, and the AC run from the anode
       already holds the CSA gain.
     - high
     - The model takes the gain and peaking time from a short small-charge transient of the csa
       and shaper; the AC transfer serves only the noise indices.
     - model tests on a synthetic CR·RC with 150 ns of lag; ``model_agreement`` at every corner.
     - model not built yet (``signoff/pending``)
   * - 26
     - A sequencer bench that requires the model's best code fails by chance, since the decision
       between two codes has about 4.4 e- of noise at 32 pulses.
     - medium
     - Either code within 10 e- of the midpoint, the best code outside it, range_err only beyond
       10 e- past the end trip points, several seeds.
     - sequencer bench channels at the midpoint ±2 e- and ±15 e-; the planted logic fault.
     - sequencer not built yet (``signoff/pending``)
   * - 27
     - The successive approximation never counts code 0 and counts c + 1 twice, so channels at
       codes 0 and 1 and past the range end share one trial history.
     - medium
     - Code 0 counted only when every trial failed, no code counted twice, at most 5 trial codes
       (160 pulses).
     - sequencer bench with both channels and a count of pulses per search.
     - sequencer not built yet (``signoff/pending``)
   * - 28
     - A full-swing test_en edge couples into the input (1 aF is 11 e-), and the plate returns to
       the channel's vss while Vt refers to the tester's ground (1 mV is 19 e-).
     - medium
     - Ct drawn in ``csa_core`` with its plate as the port ``tp``, the enable pair complementary
       and outside the core, Vt calibrated at two levels.
     - own rows ``test_offset`` (a test_en pulse at Vt = 0, extracted core) and ``test_charge``
       (charge against Ct·Vt, Ct measured at the corner), ``test_edges`` and ``probe``.
     - test charge within 0.96%, offset under 0.004 e-, edges and probe met at every corner on
       the extracted core; the enable pair is a schematic with no drawn route, listed in
       ``signoff/pending`` (``testinj_layout``)
   * - 29
     - Codes 0 to 15 reach trip points of about -130 to 470 e-, against an untrimmed spread of
       112 to 138 e- rms, so 1 to 3% of channels cannot be trimmed.
     - medium
     - The offset terms beyond the comparator pair are found and reduced to at most 85 e- rms.
     - own row on ``trim.untrimmed_e`` (sigma over 16 seeds, every corner); model channels at
       ±3.5 sigma in the sequencer bench.
     - not built yet (``signoff/pending``)
   * - 30
     - Noise terms fitted to the CSA input branch alone read ENC about 38% low.
     - medium
     - The series, 1/f and parallel terms are fitted to the whole front end's noise, referred to
       the anode.
     - own row on the model's ENC against its own .noise (within 5%, every corner).
     - model not built yet (``signoff/pending``)
   * - 31
     - The bias reference makes 17 to 25% of the output noise power through unfiltered mirrors.
     - medium
     - Every mirror gate that carries the reference into the signal path is filtered.
     - own row on the ``noise`` bench's bias share (at most 2%, every corner and temperature).
     - not built yet (``signoff/pending``)
   * - 32
     - At ss_cold a second DC state holds pz 0.16 V high and stage 1 out of regulation, and the
       readiness check cannot tell it apart.
     - medium
     - Readiness also holds pz and stage 1's output; the loop that keeps stage 1 out of
       regulation is removed.
     - ``startup`` prints pz and stage 1's output; a deck started from the second state returns
       within 1 ms at ss_cold.
     - not built yet (``signoff/pending``)
   * - 33
     - After 84000 e- and a reset, the next 1616 e- photon at ff_hot is flagged but nothing is held
       on the bus.
     - high
     - After an overload (chg pinned near vdd with the store at its ceiling) the stretcher arms
       again only once hit has been low for about 6 us, and rst does not shorten the wait, so the
       second hit that the CSA gives when it leaves its rail cannot arm it after the reset.
     - own row ``overload_recovery``: 84000 e-, a reset, then 1616 and 274 e-, each held within 2%
       and flagged, at every corner.
     - met at every corner on the extracted core: both photons within 0.34% of the same photons
       held before the overload
   * - 34
     - A 0 V meter of Mf's current sat between csa_amp and csa_core in the product netlist.
     - low
     - The noise deck keeps its own metered copy of the cell.
     - ``tests/test_cells.py`` fails on ideal elements in ``cells/``.
     - met, every row keeps its status
   * - 35
     - The README set no limit on the supply ramp or dips, did not ask for rst after power-up,
       and did not say when hold may be read.
     - medium
     - A README section on power-up and readout.
     - none, documents only
     - documented
