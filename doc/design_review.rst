Design review
=============

The architecture of goaz was reviewed before design work by reviewers who had no part in it, working concrete
cases by hand. A second review of the architecture and the specification followed (R2 rows). Findings made
while building, which change the design, are rows N1 to N5. A reviewer with no part in
the design then worked cases by hand through the changed architecture and the benches as built (M rows),
and the repairs of the first cut and the review of the revised architecture are the RV and AR rows. Each row gives the
failing case, its severity, the fix or the reason for none, the run that covers it and the result so far.
Results name their run. "tt" results come from ``signoff sim`` of the schematic at the typical corner,
"CI" results from ``signoff run signoff/goaz.toml``, on the commit named. Where the covering part is not built the result is
"pending", and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 14 12

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
     - Result
   * - DR-1
     - A class-AB branch of PMOS diode, NMOS input, PMOS input and NMOS diode needs more than 1.62 V at
       ss_cold, so the branch and the gates restored from it starve.
     - serious
     - No branch stacks two inputs (N2). Level shifts are switched-capacitor batteries restored in PR, and
       the coupled gates take their DC level from replica diodes in goaz_bias.
     - slew and settle_fast at ss_cold; slew prints the nested branch currents
     - tt: 77 uA in the four branches at rest, 126 uA peak in branch A during the step. CI: slew ratio
       1.24 at ss_cold against 2.14 at tt; settling at ss_cold open (N3).
   * - DR-2
     - The boost raises only the rising side's source, so common-mode current flows into the Miller
       capacitors and the first-stage common mode moves by about 0.17 V.
     - serious
     - A third class-AB output boosts the tail (two tail halves coupled from the NMOS-side branch outputs).
     - settle_fast prints xcm_dev_mv at every corner
     - CI: 33 to 54 mV over the corners and modes.
   * - DR-3
     - A held phase leaves top plates, coupled gates and CMFB control nodes on capacitors only, and a plain
       operating point places them by gmin.
     - serious
     - The loop and gain decks run a clocked transient into a held phase, then pin every capacitor-only and
       high-impedance node to its transient voltage through 1 TH for the AC analysis. 1 Tohm holds were
       tried first and failed (design notes).
     - gain, loop_fast and loop_slow print op_gap_mv (unpinned nodes against the transient) and pin_na
     - CI: under 0.004 mV and 1.6 nA in every state, except the amplification state at ff_cold (fast,
       154 mV) and the auto-zero state at ss_cold (slow, 142 mV), where the bench refuses the figures;
       closed, see RV-10
   * - DR-4
     - A transmission gate at 0.9 V with 1.62 V of drive at ss_cold has both halves near or below
       threshold, which puts a pole beside the auto-zero crossover.
     - serious
     - Worse than the review found (N3): the sized gates read 22 to 626 kohm at ss_cold. Not fixed.
     - pm_az rows, function and offset at ss_cold; tgate_ron at ss_cold
     - closed, see RV-4
   * - DR-5
     - A start-up wait with auto-zero only leaves the CMFB capacitors at their power-up charge.
     - serious
     - Whole P1 and P2 samples run after reset, and PRE presets the CMFB. The stage itself takes its
       phases from the bench until the phase generator exists.
     - startup, from 0 V, at every corner
     - tt: 1.14 us fast, 3.90 us slow
   * - DR-6
     - Eight slow samples of wait take 8 us, against the 5 us start-up limit.
     - serious
     - READY after 8 samples in fast mode and 2 in slow mode (phase generator, not built).
     - startup in both modes
     - stage part met at tt; READY pending
   * - DR-7
     - A SPEED change inside P2 switches bias and nulling resistors mid-sample.
     - serious
     - The generator registers SPEED and changes MODE only at tick 0 (not built). The startup bench changes
       MODE at tick 0 and prints the recovery time.
     - logic bench (pending); startup prints t_mode_us
     - CI: 0.95 us to valid samples after fast to slow and 0.39 us after slow to fast at tt, 4.95 us at ss_cold
   * - DR-8
     - Restore switches opening with P1E leave charge on the coupled gates that auto-zero never stores.
     - serious
     - PR opens two ticks before P1E, so the op-amp stores that error.
     - offset, 20 samples at every corner; pm_az rows
     - CI: at most 0.285 mV at tt, ss_hot and ff_cold; 6.24 mV at ss_cold (N3)
   * - DR-9
     - A two-pole loop at 55 to 58 degrees needs 10.5 to 11.7 time constants, not 6.9.
     - serious
     - The amplification phase is designed for 75 degrees or more.
     - settle rows and pm_amp rows at every corner
     - tt: pm_amp 88 degrees in both modes; settle_fast 52.1 ns, settle_slow 262 ns
   * - DR-10
     - At ss_cold the tail sits about 50 mV above its Vdsat.
     - serious
     - Wide input pair at 0.5 uA/um and a tail at 1 uA/um. No isolated well.
     - gain prints tail_margin_mv at every corner
     - gain at all corners: 125 mV at ss_cold in fast mode, 88 mV in slow mode, 185 to 265 mV elsewhere;
       open for slow mode (M3)
   * - DR-11
     - Holding the nested bias at zero to disable the block also starves the references, so the slew ratio
       reads as a false pass.
     - minor
     - The disabled run holds PR high, which clamps the coupled gates while the bias runs.
     - slew prints idd_boost_ua and idd_plain_ua
     - tt: 390 uA and 407 uA
   * - DR-12
     - Flip-flops and clock tree at 100 MHz draw about 63 uA, not 40.
     - minor
     - 65 uA fast and 20 uA slow for drivers and logic.
     - power rows
     - drivers 10 uA at tt (drv_edges); logic pending
   * - DR-13
     - The kT/C figure covers only the sampling switch.
     - minor
     - The datasheet will give 150 to 180 uV rms as an estimate from .noise.
     - datasheet noise estimate
     - pending
   * - DR-14
     - A run of goaz with the kit cells at transistor level takes about three minutes.
     - minor
     - Offset and PSRR run on goaz_stage.
     - CI wall time
     - CI (ef16d0d): 70 min for signoff run of goaz.toml on 8 cores
   * - R2-1
     - From 0 V the auto-zero connection has a stable dead state: inputs and outputs at ground, pair off,
       X at VDD.
     - serious
     - Held: the core in unity gain converged to that state from 0 V (scratch DC run, tt). While PRE is
       high, switches tie the core inputs and outputs to VCM, the CMFB ties X1, X2, CMO and CMT to VBN, and
       PR holds the coupled gates. The startup bench starts every node at 0 V.
     - startup at every corner
     - tt: met (1.14 us and 3.90 us)
   * - R2-2
     - The settling rows require the extracted core, but their benches simulate the schematic.
     - serious
     - Held. Once the core is drawn, goaz_ota gets ``layout`` in signoff/goaz.toml and every
       bench of that configuration, the settling decks included, simulates the extracted netlist, and a
       failed extraction fails them. Until then the layout stands in signoff/pending.
     - settle_fast, settle_slow
     - pending (no layout)
   * - R2-3
     - Auto-zero phase margin measured only with PR open misses the first 60 ns of P1E, where the coupled
       gates are clamped.
     - serious
     - Held: PR closed gives the lower margin at tt. The loop decks hold the auto-zero phase with PR closed
       (azc) and open (azo) and report the lower margin.
     - loop_fast, loop_slow
     - tt: fast 57.7 deg (PR closed) against 60.4 deg (open), slow 51.5 against 63.4 deg
   * - R2-4
     - No strobe leaves goaz, so a user capturing from READY can sample at tick 0.
     - serious
     - The phase generator (not built) must output a capture strobe that rises at tick 18 and falls at
       tick 19 of every sample in both modes, and the function bench must capture on it.
     - function bench on goaz
     - pending
   * - N1
     - pfet_01v8 needs VSG of 1.08 V at tt and 1.2 V at ss_cold (1 uA/um, L = 0.5 um), so a PMOS-input
       second stage puts the first-stage outputs near 0.4 V at 1.62 V.
     - serious
     - The first stage drives the second-stage NMOS. The nested block and the link capacitors drive the
       second-stage PMOS.
     - gain and settle_fast at ss_cold
     - gain: 77.6 dB or more in fast mode at every corner, slow mode missed at ss_cold and ss_hot (M3);
       fast settling met except at ss_cold (N3)
   * - N2
     - A complementary class-AB input pair needs VGS + VSG of about 1.9 V between its gates at ss_cold.
     - serious
     - Pseudo-differential class-AB branches, one input device each, gates coupled from the core inputs.
       They also answer the input common mode (design notes).
     - settle_fast xcm_dev_mv; pm_cm rows
     - tt: 41 mV, pm_cm 53 degrees or more
   * - N3
     - Mid-rail transmission gates do not conduct at ss_cold (22 to 626 kohm for the sized gates).
     - serious
     - Constant-VGS (bootstrapped) drive for the mid-rail switches. Not built.
     - tgate_ron at ss_cold; rows at ss_cold
     - closed, see RV-4
   * - M1
     - The gain deck read its AC point at 10 Hz with 1 GH pins, which act like -253 fF there and resonate
       with the coupled gates, so the nested path was scaled about -30 and the gain read 106 dB against
       95 dB from the loop data.
     - serious
     - Fixed: pins of 1 TH and the AC point at 100 Hz (-0.0025 fF a pin).
     - gain, against T0/beta of loop_fast
     - tt: 98.0 dB fast, 86.8 dB slow
   * - M2
     - A refused operating point dropped its level, so the gain row could pass on the levels that remain,
       and slow mode was not run.
     - serious
     - Fixed: a refused level prints dc_gain_db = nan, which fails the row, and the deck runs both modes.
     - gain at every corner
     - slow mode 28.6 dB at ss_cold and 69.3 dB at ss_hot, now shown and pending
   * - M3
     - In slow mode at ss_hot the NMOS cascode and input pair share about 0.17 V in weak inversion, where
       they need 0.25 V (hand estimate), which would explain the missed slow settling there.
     - serious
     - Not fixed. Suggested: keep the devices that set X at fast-mode density in slow mode, and bias NB from
       a replica that tracks X minus the tail.
     - settle_slow and gain at ss_hot with the cascode VDS - VDSAT printed
     - closed, see RV-5
   * - M4
     - With the nested path live the core amplifies the top-plate common mode, so the output common mode
       follows the input common mode at about 1.5 times (CM loop gain 38.6 dB live against 19.0 dB clamped,
       loop_fast at tt). An input common mode about 0.25 V low may reach the dead state (hand estimate),
       and nothing detects it.
     - serious
     - Not fixed. Suggested: a detector that asserts PRE for a sample when X ends a P2 near VDD, a stated
       input common-mode range, and a nested path without common-mode gain.
     - function with the input common mode moved; startup with inputs ramped after PRE
     - function with the input common mode at 0.6 to 1.2 V (README): no latch, range VCM plus or minus 0.1 V stated
   * - M5
     - The fast-mode input pair holds about 99 mV of VDS at tt (settle_fast operating point), near the edge
       of saturation, and no bench prints it.
     - minor
     - Not fixed. Raise NB in fast mode and print VDS - VDSAT of the pair and the cascode.
     - gain at ff_cold
     - closed, see RV-5
   * - M6
     - The feedback factor in P2 is 0.356, not 0.45, because each core input also carries two level-shift
       capacitors.
     - minor
     - Not fixed. Carry 0.36 in the settling budget or resize the level shifts.
     - loop_fast at ss_hot
     - closed, see RV-11
   * - M7
     - The operating-point check watches AOP and AON, which equal the pinned outputs, judges no pin current,
       and does not tell a held state that oscillates from a slow one.
     - minor
     - Not fixed. Print the peak-to-peak of every watched node over the end of each hold and judge the pin
       current.
     - loop_fast at ff_cold
     - closed, see RV-10
   * - RV-1
     - The start-up row could not fail: samples were judged against the last one before the mode change.
     - serious
     - Fixed: each sample is judged against twice its input, within the function row's band, and no sample
       in that band prints no figure. The mode change comes after 5 us. pytest has a constant and a slowly
       ramping output, both of which fail.
     - startup at every corner; tests/test_samples.py
     - CI (9dc7993): 1.14 to 1.90 us, 1.04 to 1.44 us after a 100 ns reset
   * - RV-2
     - The first-stage common-mode loop was never measured and was positive in the auto-zero state.
     - serious
     - Fixed: its control comes out as CMTC and CMTG, the loop benches break it there, and pm_cm holds both
       common-mode loops in every held state. First-stage ties during PR (16 um, 2 kohm) keep it negative.
     - loop_fast and loop_slow, ct loops
     - CI (9dc7993): negative in the auto-zero states at every corner; the amplification-phase ct loop at
       ss_hot reads -61.9 deg where its gain peaks and is refused, pending
   * - RV-3
     - The loop measurement accepted a loop of the wrong sign and judged the first crossing only.
     - serious
     - Fixed: the phase where the gain peaks must lie within 60 deg of 0, and the smallest margin over every
       crossing is taken, both tested on known transfer functions.
     - tests/test_loop.py
     - met; a loop that the rule refuses prints a margin of nan for its own row only, so the other margins
       of the bench stand. CI (5db8729) and loop_fast at ss_hot after it: the rule refused the slow-mode
       loops at +1 and -1 V of output at ss_cold and ss_hot (an open-loop pole in the right half plane)
       and the fast first-stage common-mode loop at ss_hot; on 61da72b every loop gives a figure
   * - RV-4
     - Mid-rail gates read 22 to 626 kohm at ss_cold.
     - serious
     - Fixed: boosted NMOS halves from two line boosters and two bootstraps, lifted a tick after closing.
     - tgate_ron rows of signoff/goaz.toml
     - CI (9dc7993): at most 901 ohm (input gates, ss_cold), 7.0 kohm for the small CMFB gates
   * - RV-5
     - The first-stage headroom window was 0.38 and 0.23 V at ss_hot.
     - serious
     - Fixed: second-stage NMOS at 3 uA/um, tail-tracking cascode bias with a 50 kohm drop, densities kept
       in slow mode, and the headroom bench.
     - headroom row, both modes, every corner
     - CI (9dc7993): at least 63.3 mV (ss_hot)
   * - RV-6
     - Slow mode lost gain and margin at ss_hot and ss_cold.
     - serious
     - Fixed: MODE switches device widths, and the nulling resistor's slow-mode part is shorted by a 40 um
       switch in fast mode.
     - gain, loop_slow, settle_slow
     - CI (9dc7993): slow-mode gain above 100 dB, settle_slow at most 307 ns (ss_hot)
   * - RV-7
     - The CMFB referenced the first stage to the tail's own gate and gave the output loop too little range.
     - serious
     - Fixed: the first stage is referred to the replica VBX of the second-stage NMOS, and the output loop has
       40% of the sinks.
     - loop benches, function at every corner
     - CI (9dc7993): pm_cm 89.0 to 96.3 deg where measured
   * - RV-8
     - A stage could stay dead without a documented reset.
     - serious
     - Fixed: rescue devices from the pair's drains to the tail, and a recovery bench with plus and minus 1 V
       samples and no reset. A 100 ns reset is run too.
     - recovery and startup_short rows
     - CI (9dc7993): 1 sample to valid at every corner, 1.04 to 1.44 us after the short reset
   * - RV-9
     - Phase margin was read at one output level.
     - minor
     - Fixed: the amplification phase is held at 0 and plus and minus 1 V of output, and the worst is printed.
     - loop_fast and loop_slow
     - met in fast mode at every corner (loop_fast at ss_hot and tt on 985d147, CI for the others); slow mode
       at plus and minus 1 V at ss_cold and ss_hot refused, pending
   * - RV-10
     - The held-state check missed a moving state and a refused point gave no figure.
     - serious
     - Fixed: every pinned node must move less than 1 mV in the last 100 ns, every watched node return
       within 1 mV and every pin carry less than 100 nA, and a refused point prints nan.
     - gain, loop_fast, loop_slow
     - CI (9dc7993): accepted at every corner and level once idle booster nodes were held (design notes)
   * - RV-11
     - The feedback factor was 0.356.
     - minor
     - Fixed: smaller boosted gates; the budget is in doc/feedback_factor.md.
     - loop_fast prints feedback_factor_amp
     - CI (9dc7993): 0.408 (ff_cold) to 0.425 (ss_hot) on the drawn core
   * - RV-12
     - The amplification phase was overcompensated.
     - minor
     - Cc of 15 units and a 2 kohm nulling resistor for about 60 MHz.
     - settle_fast, loop_fast
     - CI (9dc7993): settle_fast 23.5 to 50.0 ns (30 ns of margin at ss_cold), pm_amp_fast 81.1 deg or more
       where measured
   * - AR-1
     - Start-up with reset held from 0 V through the ramp.
     - serious
     - The start-up deck ramps the supply with PRE high, and once with PRE for 100 ns only.
     - startup
     - see RV-1
   * - AR-2
     - Oxide stress of the boosted devices.
     - serious
     - The stress bench probes every booster and bootstrap device under full scale, alternation and an
       over-range sample.
     - stress row
     - CI (9dc7993): 0.073 to 0.082 V over VDD, pending
   * - AR-3
     - Boosted gates left to the solver in a held AC run.
     - serious
     - scripts/holds.py pins every boosted gate and bootstrap node in every held state.
     - gain and loop benches
     - met (benches/hold_nodes.inc)
   * - AR-4
     - Headroom at ff, 85 C, 1.62 V.
     - serious
     - Among the crossings.
     - make crossings
     - doc/crossings.md
   * - AR-5
     - CI time.
     - minor
     - Shorter schedules, both configurations side by side, the KLU solver, steps of up to 2 ns (5 ns
       in slow offset, PSRR and start-up runs), Gear's rule in gain and loop decks, unselected schedules
       past the run's end; every bench's time is in doc/bench_times.md.
     - .ci/run prints its wall time
     - CI (ef16d0d): 4339 s of wall time on 8 cores, 34964 s of runs
   * - AR-6
     - The capture instant.
     - minor
     - Every bench that reads a sample reads it 5 ns before P2 falls.
     - function, offset, settle and recovery measurements
     - met
   * - N4
     - Coupling from OUTP and OUTN onto the floating first-stage source gates capped the drawn core's gain
       at 46.5 dB.
     - serious
     - Fixed in layout/goaz_ota.py (design notes).
     - gain of goaz_ota, function
     - CI (9dc7993): 89.0 dB or more, gain 2.0002 to 2.0079
   * - N5
     - Mismatch samples took microseconds to converge after reset (VBX and the output CMFB).
     - serious
     - Fixed: a 30 uA VBX replica and an output-loop refresh equal to its sense capacitor (design notes).
     - offset, psrr
     - CI (9dc7993): offset at most 1.095 mV (3 of 80 over 1 mV, pending), PSRR at least 46.9 dB
   * - N6
     - The two auto-zero switches opened a few ps apart, timed by the mismatch of their bootstraps' small
       logic devices, which left up to 1.1 mV of offset.
     - serious
     - Fixed: a pull-down pair on each bootstrapped gate, driven by P1EC, opens both switches on the shared
       driver edge (design notes).
     - offset, tgate_ron, stress
     - CI (5db8729): offset at most 0.546 mV over 80 samples, PSRR at least 46.9 dB, auto-zero switch
       342 ohm at ss_hot, stress 0.086 V (pending)
   * - N7
     - In fast mode the slow-mode pull-ups leaked into the floating PMOS gates at 85 C, so the held
       first-stage common-mode loop rose above 1 below 30 Hz and the loop measurement refused it.
     - minor
     - Fixed: the four pull-ups are 0.5 um long, in the schematic and the drawn core (design notes).
     - loop_fast at ss_hot
     - loop_fast at ss_hot on 985d147: pm_amp, pm_az and pm_cm 87.4, 52.3 and 87.4 deg
   * - N8
     - A held transient could stop at its first step, and the hold check then never ended. KLU did not
       find the slow-mode operating point of the headroom deck at ss_cold and ff_cold.
     - minor
     - Fixed: 1 aF on each pin's coil node, a bounded search that refuses a short transient, and the sparse
       solver for the headroom deck (design notes).
     - loop, gain and headroom benches
     - loop_fast at ss_hot on 985d147; headroom at ss_cold and ff_cold on 892c003
   * - N9
     - Slow-mode PSRR read 33.6 dB; the tail boost carried supply ripple and the slow-mode fifths' mismatch
       made it differential.
     - serious
     - Weaker slow-mode ties; slow mode holds the tail-boost gates.
     - psrr_slow_db
     - 61da72b: 39.5 dB, 2 of 80 short, pending
   * - N10
     - Ports claimed VCM within 0.1 V; VCM + 0.1 V fails settling at ss_cold and ss_hot.
     - minor
     - Range narrowed to VCM - 0.1 to + 0.05 V; phase edges, 2 kohm settling stated. Since 6eda253
       fast settling at VCM + 0.05 V misses 80 ns at ss_hot; range ends at VCM.
     - settle, function, offset decks
     - b9f0916: met there; not run since
   * - N11
     - The offset row named no mode; its deck ran fast mode only, and one slow-mode ff_cold sample
       exceeded 1 mV.
     - minor
     - README and datasheet give each mode's offset.
     - documents
     - CI (ef16d0d): 0.736 mV fast, 0.576 mV slow
   * - N12
     - Slow-mode offset read 1.062 mV at ff_cold; the first-stage CMFB refreshed through P1, so common
       modes stepped between auto-zero and P2.
     - serious
     - Refresh in PR; slew boost ratio 2.91 at ss_cold, pending.
     - offset, slew
     - CI (6eda253): met
