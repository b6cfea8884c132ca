# Design notes

Each note is a failure met while building the first cut, with its cause and the fix. Figures name the run that gave them.

## PMOS threshold moved the second-stage input to the NMOS

The first architecture drove the second-stage PMOS from the first-stage output. On this kit pfet_01v8 needs VSG = 1.08 V at 1 uA/um and L = 0.5 um at tt and 1.2 V at ss, -40 C (hand DC sweeps of single devices). At 1.62 V that leaves the first-stage output near 0.4 V, below what the telescopic NMOS branch needs with its input at 0.9 V.

- Fix: the first-stage outputs X1 and X2 drive the second-stage NMOS, whose VGS (0.63 to 0.71 V over the corners) sets the first-stage output level. The PMOS of the inverter is the device that the nested block and the link capacitor drive.

## The complementary class-AB pair does not fit in the supply

A series NMOS and PMOS input pair needs VGS + VSG, about 0.75 + 1.15 V at ss, -40 C, between its gates, more than 1.62 V.

- Fix: each class-AB branch is one input device with its source on a rail and its gate coupled to a core input through a level-shift capacitor, loaded by a diode. Branches A and B take INP and INN. NMOS-input branches make the PMOS-side outputs, PMOS-input branches the NMOS-side outputs (cross-coupled copies). Each branch fits with a diode and one drain-source drop.
- Consequence: a branch also answers the input common mode, so the nested path pushes the first-stage output common mode when the core inputs move together. The first-stage CMFB holds it in normal operation. See the latch note below.

## Mid-rail transmission gates do not conduct at ss, -40 C

A gate of nfet and pfet W = 10 um, L = 0.15 um measures 730 ohm at 0.9 V at tt and 115 kohm at ss, -40 C, 1.62 V, because both halves sit below threshold (hand DC sweep). The sized gates read 22 to 626 kohm there (tgate_ron at ss_cold).

- Not fixed. The mid-rail switches need a constant-VGS (bootstrapped) drive. The rows at ss_cold stay on the pending list.

## The core wakes up dead from ground

With its inputs tied to its outputs and no other path, the core's DC solution from 0 V has both outputs at 2 mV, X at VDD and the input pair off (scratch unity-gain deck of goaz_ota, tt). The first-stage CMFB cannot act through a pair that is off.

- Fix: while PRE is high, switches tie the core inputs and outputs to VCM, the CMFB ties X1 and X2 and its control nodes to VBN, and PR holds the coupled gates at their replica levels. The stage then leaves reset at its operating point.

## A wrong input latched the stage

During bench development the gain deck applied an input at -0.125 V. In the next P2 the top plates were kicked to 1.4 V, the nested branches pushed X1 and X2 to VDD and both outputs stayed at ground for the rest of the run (scratch copy of the gain deck, tt). Only PRE brings the stage back from that state.

- Cause of the wrong input: a control vector named vcm resolved to the AC voltage of node vcm once an AC plot was current. The decks now use names that no node has.
- The latch itself is a property of the design that remains. It needs an input far outside the range and is cleared by reset, but a detector for it is not built.

## The AC operating point did not match the clocked circuit

Holding the capacitor-only nodes through 1 Tohm gave operating points up to 1.18 V away from the transient, with the core dead, because every junction carries gmin of 1e-12 S and pulls harder than the hold. Resistive holds with resistors beside the capacitors closed the loops at DC, but the solver still found the dead state in the auto-zero phase, where it is a true DC solution, and a snapshot taken in the middle of a phase was not an equilibrium at all (loop_fast, tt).

- Fix: the loop and gain decks stop the clock in the phase under test for 1 us (4 us in slow mode), so the circuit settles there, and then pin every capacitor-only and high-impedance node to its transient voltage through 1 GH (now 1 TH, see below). The pins are shorts at DC. The unpinned nodes come back within 4 uV of the transient and the pins carry less than 1 nA (gain, loop_fast and loop_slow at tt).

## The gain read high through the pins

The gain deck read its AC point at 10 Hz with 1 GH pins. At 10 Hz a 1 GH pin acts like -253 fF, which is the size of the coupled gates, so it resonated with them and scaled the nested path. The deck reported 106 dB where the loop data give 95 dB (hand check of gain against loop_fast, tt).

- Fix: pins of 1 TH and the AC point at 100 Hz, where a pin is -0.0025 fF. A refused operating point now prints a failing figure, and the deck runs both modes. The gain reads 98.0 dB in fast mode and 86.8 dB in slow mode (gain, tt).

## Slow mode put the input pair in triode

The NMOS cascode bias is a diode on a triode device fed by IBNC. With IBNC five times lower in slow mode the triode drop fell from 0.47 V to 0.21 V, the input-pair drains followed and the pair went into triode. Slow-mode settling then had an 80 ns tail and missed 400 ns (settle_slow, tt).

- Fix: the triode part is split, and MODE switches the fast-mode branch out, so the drains sit at 0.47 V in fast mode and 0.45 V in slow mode. Settling is now 262 ns (settle_slow, tt).

## Auto-zero margin with PR closed

With the coupled gates clamped, only the NMOS half of the inverter amplifies and the auto-zero margin was 49 degrees in fast mode and 44 degrees in slow mode (loop_fast and loop_slow, tt).

- Fix: the nulling resistors were raised to 1.7 kohm in fast mode and 6.7 kohm in slow mode, which puts the zero near the second pole with the auto-zero load. The margins are now 58 and 52 degrees.

## The bias generator stayed off after a supply ramp

The sinks of the VBP diode and of the IBNC mirror had cascodes biased from a PMOS fed by VBP. From 0 V nothing on the PMOS side conducted, so that state held, and the stage never left reset with its bias (startup, tt).

- Fix: the sinks hang on the diodes directly. IREF is external, so the NMOS side always starts.

## Replica levels recover slowly

The 2 pF reservoirs on VBN, VBP and VBPC recover from a 1 pF switched load in 78 to 98 ns, 104 to 141 ns and more than 200 ns (bias_dc at the four corners), slower than the 60 ns of PR in fast mode. The diodes' gm is bounded by the bias budget.

- Not fixed in the first cut. The error that PR leaves on the coupled gates is stored by the auto-zero, and it sets bias currents only.

## Drawn fingers conduct more than one wide device

A single pfet of W = 60 um drew 80 uA where 24 separate fingers of 2.5 um at the same bias drew 109.5 uA and one device with nf = 24 drew 102 uA (scratch DC deck, tt). The narrow-width terms of the kit's model depend on the finger width, so a schematic with one wide device does not describe the drawn core.

- Fix: every device of the core is written with nf and 2 um fingers, as drawn, and each mode-switched part is a whole number of fingers.

## The revised core woke up dead at ss_hot

In the first settle_fast run of the revised core at ss_hot the outputs left reset at 0.655 V, the auto-zero common-mode loop turned positive once the tail went into triode, and the stage settled into a state with both outputs near 0 V, X1 and X2 at VDD and the tail 0.3 V below ground level of the pair. Three attempts were recorded (settle_fast, ss_hot).

- Followers from CMT to the core inputs, which kick in P2. The nested block answered the 0.9 V common-mode step and held X high, and recovery took 4 us.
- Rescue devices of 4 um on D1 and D2, gated by CMT. A new equilibrium formed with X at VBX + 0.11 V and the outputs at 0.1 to 0.3 V.
- Fix: rescue devices as wide as the pair (ML1 and ML2, 42 um), from the pair's drains to the tail and gated by CMT. When the pair turns off, CMT rises and they carry the tail current, so the first-stage outputs come down and the pair turns on again. The stage recovers within 0.6 us at ss_hot, and the recovery bench with a plus or minus 1 V sample and no reset reads 1 sample at tt.

## The first-stage common-mode loop was positive in the auto-zero phase

With PR closed the coupled gates of the nested block are clamped, and the first-stage CMFB loop read +13 dB at 10 kHz with the sign of positive feedback (loop_fast, ct loop, tt). Its control is referred to VBX through sense capacitors that the auto-zero phase refreshes.

- Fix: while PR is high, two ties (XST1 and XST2 in the CMFB, an NMOS of 8 um in series with 4 kohm of res_high_po) hold X1 and X2 near VBX. The ct loop in the auto-zero phase is now negative with its crossover in band, and the ct loops of the other phases stay below unity (loop_fast, tt).

## Two nested coupling units made a doublet

With four units of K2 (the coupling capacitors onto the second-stage PMOS gates) the settling tail showed a slow doublet and settle_fast read 67.9 ns at ss_hot (settle_fast, schematic).

- Fix: K2 has two units. settle_fast read 56.5 ns at ss_hot (same bench) and the slew boost still reads 3.58 at tt (slew, schematic).

## PR in the gap between the phases ratcheted the common mode

Moving PR into the non-overlap gap between P2 and P1 shortened the auto-zero phase, but each restore then started from the previous P2's common mode, so the first-stage common mode stepped from sample to sample and the drawn core read a gain of 2.024 (function, extracted core, tt, that timing).

- Fix: the timing of the architecture stays (PR from tick 0 to 6, inside P1). A later run showed that the 2.024 of the drawn core had a second cause in the layout (see the note on output coupling).

## The nulling-resistor switch opened at ss_cold

The MODE switch that shorts the slow-mode part of each nulling resistor was a 4 um NMOS. At ss_cold its resistance grew to several kohm, the zero moved and the amplification margin fell to 18 deg in fast mode and 14 deg in the auto-zero phase (loop_fast, ss_cold, schematic).

- Fix: XSNL and XSNR are ten fingers of 4 um (40 um) with a PMOS beside each. The margins read 102 deg (amplification) and 54.1 deg (auto-zero) at ss_cold (loop_fast, schematic).

## The start-up band judged the gain error

Start-up was first judged with a band of 0.1% around twice the input. The stage's steady output at 0.5 V of input lies 0.96 mV (0.1%) below 1 V at tt, a static gain error well inside the function row, so the figure read where that error first stayed below 1 mV, 3.14 us in fast mode (startup, schematic, tt), not when the stage had started.

- Fix: a valid sample is one that the function row would accept, within 0.5% of twice its input, in the start-up and recovery measurements alike. Start-up then reads 1.14 us (fast first), 1.90 us (slow first) and 1.24 us after a 100 ns reset, and recovery 1 sample (startup and recovery, schematic, tt).

## Long-channel delay inverters kicked late beyond the rails

The two inverters that make late in goaz_boot had 0.5 um channels. At each edge of boost their gate-drain charge kicked late_n and late up to 0.29 V beyond the rails before they switched, so XLATEP2 and XLATEN2 saw 0.285 V over VDD at tt, 0.309 V at ss_cold and 0.323 V at ff_cold (stress on the schematic).

- Fix: the inverters are short and the delay comes from 18 fF MIM capacitors on late_n and late. XINVN is doubled so that boost holds at ground at the end of the lift. The stress figure is now 0.116 V at tt, 0.108 V at ss_cold, 0.107 V at ss_hot and 0.121 V at ff_cold (stress on the schematic).

## A timed return of kick overstressed the kick devices

We replaced the slow pull-up of kick with a NAND of late and a delayed copy, so that kick returns to VDD a few ns into the lift. At the end of the lift pass_gate jumps up by about a supply while kick is held only by a 0.42 um pfet, and kick was pushed far above VDD. XKICKN2 read 0.621 V over VDD at tt and 1.886 V at ff_cold (stress on the schematic).

- Fix: kick keeps its long-channel pull-up XKICKP. A strong pull-up on kick during the precharge window and a shorter XKICKP (l = 1 um) were also tried and read 0.258 V and 0.139 V over VDD at tt (stress on scratch copies of goaz_boot). The faster return lifts pass_gate above top at the end of the lift.

## Logic edges overshoot the rails

The remaining stress comes from ordinary logic nodes of the boosters, the bootstraps and the boost-line drivers. They are pushed past the rails by the capacitors they drive or by the gate-drain charge of their drivers. Before the fix the worst read 0.116 V over VDD at tt, 0.108 V at ss_cold, 0.107 V at ss_hot and 0.121 V at ff_cold, at XKICKN and XKICKP of the feedback bootstraps and at XPLINVP of XBP2 at ss_cold (stress on the schematic).

- Kick was the worst node. At the end of the lift pass_gate drops by about 0.3 V while late still holds XKICKN on, and at the start it rises with top while only XKICKP holds kick. Fix: kick carries about 70 fF to ground (XCKICKLOAD, four times XCKICK) and XKICKN is 2 um wide. The kick devices now read 0.034 to 0.040 V over VDD at the four corners.
- Fix for the other nodes: each node that a gate stack or a large device kicks carries a MIM load to ground. These are bst_n, plain_n, boost, pull and pd_mid in goaz_boost, boost, pull and gnd_mid in goaz_boot, and p1b_inv, p2b_inv, P1BT and P2BT in goaz_drv.
- Not fixed. Every corner still reads above VDD:

| Corner | Before (V) | After (V) | Worst device after |
|---|---|---|---|
| tt | 0.116 | 0.063 | XGNDP2 and XGNDN2 of xsfp.xboot |
| ss_cold | 0.108 | 0.076 | Devices gated by boost of xsap.xboot |
| ss_hot | 0.107 | 0.075 | XNANDP1 of xsap.xboot, gated by P1ET |
| ff_cold | 0.121 | 0.083 | XGNDP2 and XGNDN2 of xsfp.xboot |

The figures are from stress on the schematic. The devices with a terminal on a lifted node read 0.044 to 0.057 V over VDD, the worst being XPASSPROT of XBP1. The switch resistances, the gain (2.0007 to 2.0057, function at tt) and settle_fast_fine hold. settle_fast reads 54.3 ns against 53.3 ns for the stage without the loads (ss_cold, schematic).

Several of the remaining peaks change sign from one time point to the next after a fast fall, as boost of xsap.xboot and P1ET do at ss_cold. This is the ringing of the trapezoidal integration on a stiff node. With method=gear a scratch copy of the stress deck read 0.113 V at tt and 0.101 V at ss_cold for the stage without the loads, so the ringing is only part of the figure. The bench's method was left as it is.

## An output wire beside a floating gate capped the op-amp gain

On the first drawing of the core the op-amp's DC gain in place read 46.5 dB against about 100 dB on the schematic, and the stage's gain read 2.024 to 2.031 (gain and function at tt on that extraction). Deleting groups of wiring capacitors from the extracted netlist traced it to 2.44 fF from OUTP to GP1LF and 2.45 fF from OUTN to GP1RF. The GP1L switch sat in row 4 with the second-stage sinks, so the GP1LF track ran for 17 um on the level next to OUTP's.

GP1L and GP1R hold no DC level of their own. They are restored only while PR is high, and in fast mode GP1LF follows GP1L. A coupling from OUTP therefore acts at DC: OUTP rises, GP1L rises, MS1 and MS1F pass less current into X1, X1 falls and OUTP rises further. This positive loop limits the gain to about 1/k, with k = (C_couple/C_node)·(gm_p/gm_1). Note that every gate restored only through PR carries the same hazard (GP1L, GP1R, GPCL, GPCR, GP2L, GP2R, GTA, GTB, GNA, GNB, GPA, GPB and the mode-switched fingers' gates).

- Fix: the GP1L and GP1R switches moved to row 1 beside RGP1L and RGP1R, so GP1LF and GP1RF stay between rows 1 and 2. The script also keeps the met2 tracks of those gates at least one level away from the tracks of X1, X2, OUTP and OUTN, and their met3 trunks 3.2 um apart.
- Result: no capacitor is left between OUTP or OUTN and any first-stage floating gate. The gain reads 2.0006 to 2.0071 (function at tt, run in build/signoff/l4_function), against 2.0009 to 2.0074 on the schematic, and the op-amp's DC gain reads 88.9 to 89.1 dB in fast mode at the three output levels and 102.7 dB in slow mode at the first (gain of goaz_ota at tt, run in build/signoff/l4_gain). That run stopped at its 30-minute time-out before the last two slow-mode levels, so its row has no figure yet.

The couplings left on the second-stage gates are listed below (`signoff extract signoff/goaz_ota.toml goaz_ota`, before and after the fix).

| Pair | Before, fF | After, fF |
|---|---|---|
| OUTP to GP1LF | 2.44 | 0 |
| OUTN to GP1RF | 2.45 | 0 |
| OUTP to GP2LF | 3.68 | 3.67 |
| OUTP to GP2L | 1.68 | 1.73 |
| X1 to GP2L | 11.60 | 11.00 |
| X1 to GP1LF | 0.64 | 0.20 |

The remaining couplings on GP2L and GP2LF are mostly inside the devices and the arrays, so routing cannot remove them. Each drain column of MP2L and MP2LF couples about 0.19 fF to its gates, which gives about 3.1 fF on GP2LF and 0.8 fF on GP2L (Magic extraction of a single MP2LF strip). X1 to GP2L is mostly the fringe of CAL's met4 patches over its own bottom plate, in parallel with CAL. The couplings from OUTP are local negative feedback, because OUTP rising on GP2L lowers the current of MP2L, and X1 to GP2L adds to the push-pull path that CAL already makes.

## Heavier loads on the boost logic slowed the switches

The first loads tried for the overshoot moved the switches or the pump, and were taken out again (stress, tgate_ron and settle_fast on the schematic).

- A stronger plain_n inverter (1 um and 2.4 um) held plain_n but pumped charge_gate_b harder, and XD1 and XD2 of XBP2 read 0.145 V over VDD at ss_hot. XPLINVN and XPLINVP keep their size and plain_n takes 18 fF instead.
- 18 fF on p1b_inv and p2b_inv alone delayed the fall of P1BT and P2BT behind the enable lines, and XPULLP and XPULLN of the feedback bootstraps read 0.156 V over VDD at tt. 8 fF there with 18 fF on P1BT and P2BT keeps the order.
- 18 fF on ground of goaz_boot let bottom go later at the start of the lift. In a run that also carried the pl_mid and bo_mid loads, ron_az read 200.1 ohm and ron_fb 247.3 ohm against 177.8 and 226.6 ohm without the ground load (ss_cold).
- 8 fF on pl_mid and bo_mid of goaz_boost slowed the lift, and settle_fast read 56.1 ns against 54.3 ns without them (ss_cold).
- On top of those, 50 fF in place of 18 fF on boost of goaz_boot raised ron_az further to 209.1 ohm and settle_fast_fine to 81.9 ns, above its 80 ns row (ss_cold).

## Idle booster nodes drifted in the held phases

With the NMOS diode as XHOLD, the top plate of an idle booster sat a threshold below VDD and charged toward it by subthreshold current, about 1.2 mV in 100 ns at tt, and the 8 fF loads on pd_mid and gnd_mid left those nodes of off stacks to leak in the same way (up to 2.8 mV in 100 ns at ss_hot). Each is a held node, so the gain and loop benches refused most of their operating points on the drawn core (gain of goaz_ota, tt, ss_hot and ff_cold), although none of these nodes touches the signal path.

- Fix: XHOLD is the PMOS of the first design again, gated by the line, so an idle top plate sits at VDD, and the two mid-node loads are gone, so pd_mid and gnd_mid hold no charge of their own. The idle top plate then stays at VDD within 0.1 mV over 1.4 us (a long P2 at tt on the schematic). The stress figure moves from 0.063 to 0.078 V at tt and stays at 0.076, 0.075 and 0.083 V at ss_cold, ss_hot and ff_cold (stress on the schematic), and the switch resistances at ss_cold stay within 1% (tgate_ron).

## The first-stage ties were too weak at the ss corners

With the first-stage ties at 8 um and 4 kohm, the first-stage common-mode loop of the auto-zero state with PR closed read 30 to 34 dB with the sign of positive feedback at ss_cold and ss_hot on the drawn core (loop_fast, azc ct loop), and at ss_hot on the schematic too. At ss the tie's NMOS sees less than 0.9 V of overdrive at the first-stage outputs and reaches about 10 kohm, so the ties no longer outweigh the positive path through the auto-zero loop.

- Fix: each tie is 16 um and 2 kohm. The ct loop of that state is negative again at ss_cold and ss_hot, with pm_cm_fast at 93.1 and 85.4 deg and pm_az_fast at 55.5 and 55.1 deg, and the gain reads 2.0013 to 2.0063 at ss_cold (loop_fast and function, schematic).

## Mismatch samples converged over microseconds after reset

In the first run of the drawn core with mismatch, ten of the 80 offset samples read more than 1 mV, up to 22.9 mV (ss_cold, sample 17), and the output still moved by 4 to 59 mV from one sample to the next (offset, 20 seeds at each corner). Eight samples of that seed after a full reset showed why. VBX came out of reset at 0.345 V and took six samples to recover to 0.727 V, because the PRE presets and the first-stage ties load it and its replica carried only 6 uA, and the output CMFB then converged by a quarter a sample, since its refresh capacitor was a third of the sense capacitor (scratch copy of that sample's deck, 2 resets and 8 samples).

- Fix: the VBX replica carries 30 uA at the same density, and the output loop's refresh capacitor equals its sense capacitor (three units). The same seed then holds VBX within 1 mV from the first sample, and its output settles to -1.0 mV (0.5 mV of offset) by the fourth sample (same scratch deck with the changed cells). The offset deck reads the fifth sample after reset.

## The auto-zero switches opened with a skew

After the convergence fix, 3 of the 80 offset samples still read 1.065 to 1.095 mV (signoff run on commit 9dc7993, extracted core, ss_cold and ff_cold). A probe of the summing nodes on the 20 ss_cold samples showed that the op-amp's own offset, 0.6 to 5.5 mV, is held to within 0.07 mV from P1 to P2, and that the residual appears as a step of TP - TN when P1E opens (scratch copy of the offset deck, extracted core). We then moved the threshold of each device of one auto-zero switch and its bootstrap by 5 mV, one at a time, and weighted each sensitivity by the kit's threshold spread for that device's area (nominal runs on the schematic, tt and ss_cold). At ss_cold the largest terms come from the small logic devices that time the fall of the bootstrapped gate, XNANDP1 (0.32 mV), XPULLP (0.24 mV) and XINVP (0.11 mV). A skew of a few ps between the two switches lets the common-mode step of the summing nodes at turn-off through as a differential one.

Four changes that do not touch the skew were tried first on the 20 ss_cold samples of the schematic, against 0.56 mV rms and 1.14 mV worst without them:

- XMB as a low-threshold device, so that it opens after XTRACK: 0.47 mV rms, 1.07 mV worst.
- XTRACK at 6 um by 0.5 um: 0.57 mV rms, 1.17 mV worst.
- Plain halves opened 4 to 10 ns after the bootstrapped half by an RC delay, so that the loop takes up the bootstrap's charge: 0.63 mV rms, 1.58 mV worst, because at 1.62 V the plain halves barely conduct near VCM.
- A slower gate pull-down (XPULL at 0.42 um by 0.6 and 1.5 um) made it worse, 1.54 and 3.0 mV rms, and a faster one (XPULL and XPROT at 8 um) left it at 0.57 mV rms.

- Fix: a pull-down pair in each auto-zero switch, XPROTE and XPULLE at 16 um, driven by P1EC, takes the bootstrapped gate down on the shared driver edge before the bootstrap's own logic acts. The 20 ss_cold samples read 0.12 mV rms and 0.32 mV worst on the drawn core (0.35 mV rms and 0.95 mV worst with the pair at 4 um, 0.22 and 0.51 mV at 8 um, both on the schematic). The extra drain on the bootstrapped gate lowers its lift, so the auto-zero switch reads 251 ohm at ss_cold and 342 ohm at ss_hot against 178 ohm at ss_cold before (tgate_ron in the CI run of 892c003). XPROTE has two fingers so that only half its drain loads the gate.

## The slow-mode loop at full output has a right-half-plane pole on the drawn core

At ss_cold and ss_hot the differential loop of the amplification phase held at +1 V or -1 V of output in slow mode reads about 92 dB and flat below 1 kHz, while its phase falls from -90 to about -190 deg toward 10 Hz. That is an open-loop pole in the right half plane near 300 Hz, and the sign rule of the loop measurement refuses it. The schematic core at ss_cold reads a plain integrator there and a 101.8 deg margin (loop_slow at ss_cold, schematic and drawn core).

- The extracted wiring is not the cause. With all 790 wiring capacitors of the extraction removed, and then the junction areas too, the shape stays. The held operating points of the two netlists differ by a few mV only, so this is a marginal balance at low frequency.
- At +1 V, OUTP sits at 1.41 V and XMP2L is 65 mV above its saturation voltage, with four times the output conductance of the state at 0 V. The uneven output conductances turn the injected differential signal into a large common mode at TP and TN, about 28 times the output at 10 Hz against 2 to 4 times at 0 V.
- Freezing GP2R alone, GNA and GNB, or DPA and DPB (1 F to ground in a scratch copy) removes the pole. Freezing the output CMFB, the first-stage CMFB, the tail boost, the cascode bias or VBX does not. The path therefore runs from the input common mode through the class-AB level shifts and the PMOS branches to the output PMOS on the OUTN side.
- Three changes, each made in a copy of the extracted netlist, left the shape in place at ss_cold: one XK2 unit removed on each side (DPA to GP2L, DPB to GP2R), 95.1 dB and 171.7 deg at 10 Hz; both XK2 units removed, 94.9 dB and 172.4 deg; the link capacitors CAL and CAR at four units instead of five, 97.6 dB and 168.2 deg.

The pole sits near 300 Hz, a time constant of about 0.5 ms against a 1 us sample, and the held transient of the same state settles, so we read it as a property of the linearised held state rather than of the clocked stage.

- Fix: since slow mode ties the tail-boost gates to VBN (the slow-mode PSRR note below), the slow-mode loops at +1 and -1 V give a margin at every corner, 89.8 deg at ff_cold to 97.8 deg at ss_cold (make signoff on the tree of 61da72b). The frozen tail boost of the copy above had left the pole in place, and why the tie removes it was not analysed.

## The slow-mode pull-ups tied the floating PMOS gates in fast mode

At ss_hot the first-stage common-mode loop of the held amplification phase read about -13 dB from 300 Hz to 1 MHz, where the nested path holds the first-stage common mode, but rose to +6.4 dB with -63 deg at 10 Hz, so the loop measurement refused it and pm_cm_fast had no figure (loop_fast at ss_hot, drawn core). In fast mode XGP1L joins GP1L to GP1LF, where the pull-up XGU1L sits with no gate drive. At 0.15 um and 85 C that pull-up leaks 92 pA with 9.5e-11 S of drain conductance, which on the 170 fF of GP1L puts a corner near 50 Hz. Below it GP1L and GP1R stop following the class-AB branches, and the first-stage common-mode gain rises. Cancelling the conductance of XGU1L and XGU1R alone took the loop to -9.7 dB at 10 Hz, and of all four pull-ups to -13.9 dB, while cancelling gmin on every coupled gate changed nothing (scratch copies of loop_fast, amp state, ss_hot).

- Fix: XGU1L, XGU1R, XGU2L and XGU2R are 0.5 um long, which takes their leak to 15 fA. The ct loop then stays at -14 dB down to 10 Hz at ss_hot (-12.5 dB at tt), and the other margins, settle_fast, startup and the slow-mode margins moved by less than 0.1 deg and 0.1 ns (the same benches on a copy of the extracted netlist). In slow mode the longer pull-up still charges the 0.3 pF gate of XMP2LF within a few ns.

## A held transient stopped at its first step

With the longer slow-mode pull-ups, the transient that leads to the held amplification state of loop_fast at ss_hot stopped at 10 fs with "timestep too small" at the coil of an open pin, after the two auto-zero states had run in the same deck. The search for the sample 100 ns before the end then ran below the start of the record and never ended, so the run would have reached its time-out (loop_fast at ss_hot, drawn core).

- Fix: each pin's coil node carries 1 aF to ground, so an open pin's inner node, which saw only 1 TH and 1e15 ohm, has a capacitance of its own for the solver. The search stops at the first sample, and a held state whose transient does not reach its stop time is refused, so its figure fails (holds.inc from scripts/holds.py, hold_pin.inc).

## KLU did not find one operating point

With the KLU solver set for every deck, the slow-mode transient of the headroom deck at ss_cold and ff_cold failed dynamic gmin stepping at its operating point and then spent more than ten minutes in true gmin stepping, while every other run of the configuration finished with the same figures as before (CI run of commit 985d147, stopped by hand).

- Fix: the headroom deck sets the sparse solver for itself and reads 90.0 and 84.2 mV at ss_cold and ff_cold (headroom on the drawn core).

## Slow-mode PSRR missed 40 dB

The PSRR bench ran fast mode only. Run in slow mode as well, 6 of 20 samples at tt read below 40 dB, the worst 33.6 dB, against 49.6 dB in fast mode (psrr at tt, extracted core, build/signoff/psrr_tt_base). We measured the sensitivity of the slow-mode figure to the threshold of single devices: with mismatch off, a gate source of 1 mV in series with one device, and the output phasor of a run without ripple subtracted from that of a run with it, so that the settling of the held state does not count (scratch copies of the PSRR deck, schematic core, tt). Weighted by the kit's threshold spread, the first-stage sources XMS1 and XMS2 (2/0.5 in slow mode, 5.9 mV) came first, then the second-stage devices XMP2L, XMNCL and XMN2L, then the nested NMOS inputs XMNA and XMNB.

- The second-stage terms came from the first-stage ties. While PR restores the level shifts, the ties load X1 and X2, and in slow mode the pair's gm is a fifth, so the op-amp's input sat 1.45 mV away from its final offset for each mV of second-stage offset. That difference stays on the level shifts as an imbalance of the nested branches, which turns supply ripple into a differential error. A 10 kohm tie cut the three second-stage sensitivities 3.6 to 3.8 times, and on the extracted core the three worst samples at tt read 39.0, 41.3 and 37.4 dB against 33.6, 33.9 and 36.5 dB before (seeds 8, 2 and 16, scratch copies of the deck). We first added 8 kohm in series, shorted in fast mode by an NMOS on MODE. Near 0.7 V that switch has too little overdrive at ss_cold, so the fast-mode tie grew weaker, and the slew boost ratio, whose disabled run holds PR high, read 2.93 at ss_cold against 3.25 (CI run of fd2e64e). Fix: the tie is two scaled branches, a fifth on PR and four fifths on PR and MODE (the AND of both in goaz_cmfb), so fast mode keeps the tie as it was and slow mode keeps a fifth of it. The slew boost ratio reads 3.20 at ss_cold (slew, extracted core).
- The extracted core reads 50.3 dB with mismatch off, a fixed term on top of the mismatch. Averaging the wiring capacitors of GP1L and GP1R alone took it to 76.5 dB. Their met2 tracks sit on neighbouring levels where they meet at the middle, and see 1.71 and 1.30 fF of VDD. Letting mirrored tracks 0.2 um apart share one level made the two equal (scratch copy of layout/goaz_ota.py, clean in DRC and LVS), and with the slow-mode ties 4 of 80 samples still read below 40 dB, the worst 36.6 dB at ss_cold, 37.4 dB at ff_cold, 39.3 dB at tt and 40.1 dB at ss_hot (psrr at the four corners, that extraction). But the slow-mode loop held at +1 V then read a pole in the right half plane at tt and ff_cold, where pm_amp_slow had held, while either change alone left it at 90.9 and 89.6 deg (ties) or 91.6 and 90.1 deg (tracks). That loop is the marginal low-frequency balance of the note below on the drawn core, so the track change was not kept.

The remaining terms of XMS1 and XMNA fell 2.5 times when GTA and GTB were frozen and 1.5 times when CMT was frozen (20 pF to ground in scratch copies). The first-stage loop sinks the ripple current of the PMOS sources through the tail, and the tail boost adds its own, so a current mismatch between the halves of the pair turns it into a differential error. Moving Cc from 15 to 10 units changed the sensitivities by less than 1 dB, so the loop gain at 1 MHz is not the limit. Attempts that did not close the row, all at tt on the schematic unless named:

- A VDD capacitor of 3 units on GPA and GPB, with CLC and CLD at 4 units to keep the coupling: XMS1 1.0 dB lower.
- XMS1 and XMS2 as 4/1.0, four times the area at the same W/L: at the VBP level such a device carries 25 to 38% less than 2/0.5 over tt, ss, ff and -40 to 85 C, and an NMOS 8/1.0 2.3 to 3 times more than 4/0.5 (DC sweeps of single devices), so the fifth no longer follows its replica.
- 2 units from GTA and GTB to VSS and 0.3 pF on CMT: XMS1 and XMNA 5.2 dB lower, but the slew boost ratio at ss_cold fell from 3.10 to 3.02 and the worst settle_fast_fine rose from 57.9 to 64.2 ns (schematic, four corners).
- The tail boost in fast mode only, with XMT at 8 um: 2.3 dB lower.
- 0.5 pF on CMT alone, on the extraction with the shared track levels: 38.1 dB at ss_cold and 39.5 dB at ff_cold, 3 of 40 samples below 40 dB.

None of these was kept. The slow-mode fifths carry about 2.2 times the mismatch of the whole devices at the same density, and the power of slow mode leaves no room to run them wider. Note also that the schematic core in slow mode at ss_cold still drifts by up to 3.5 mV/us a microsecond into the held P2, which its PSRR fit reads as ripple (24.0 dB worst), while the extracted core drifts by less than 0.13 mV/us there (the extraction with the shared track levels).

The deck's slow run stopped 20 ns after P2 fell, so its fit took in the falling edge. It now stops 20 ns before, and the design with the fifth-strength ties read 36.9 dB at tt, 3 of 20 samples below 40 dB (signoff sim of psrr at tt, extracted core). Single nodes of the worst tt sample were then frozen in turn (20 pF to a rail in scratch copies of the slow run, extracted core). In the hold phase the core inputs' common mode moves by 0.21 of the supply ripple and GPA and GPB follow it, so the source-gate voltage of XMPA and XMPB carries 0.66 of the ripple, which DNA and DNB pass through KTA and KTB to the tail-boost gates. Freezing GTA and GTB took that sample from 37.5 to 43.2 dB, GPA and GPB to 42.2 dB, CMT to 40.2 dB and GP2L and GP2R to 38.9 dB, while holding GP1L and GP1R, DPA and DPB, or GNA and GNB to a rail made it worse (32.7, 32.0 and 30.4 dB).

- Fix: XSGTA and XSGTB tie GTA and GTB to VBN in slow mode, where settling has room without the tail boost. Slow-mode PSRR reads 40.3 dB at tt, 39.8 dB at ss_cold, 42.0 dB at ss_hot and 39.5 dB at ff_cold, all in sample 11, with the next sample at 42.3 dB (ff_cold), so 2 of 80 samples stay below 40 dB. Fast mode reads 44.3 dB (ff_cold), slow-mode settling 136 ns at tt and 199 ns at ss_hot (make signoff on the tree of 61da72b).
- Not kept: 0.5 pF from CMT to VSS in slow mode, its lower plate on an NMOS switch that opens in fast mode. On sample 11 at ff_cold 0.25, 0.5 and 1 pF read 42.1, 43.0 and 43.2 dB (scratch copies), and the whole configuration read 42.6 dB worst, but start-up after the mode change gave no valid sample at ss_cold and ss_hot, and the slow-mode held states at ss_hot gave no figure for pm_amp_slow and pm_cm_slow (signoff run of goaz.toml with the capacitor). Why was not analysed.
- Not kept: 159 and 318 fF from GP2L and GP2R to VDD, ideal capacitors standing in for a slow-mode switched pair in the drawn core: sample 11 read 41.1 and 41.6 dB at tt and 40.5 and 41.1 dB at ss_cold, against 40.3 and 39.8 dB (scratch copies), too little for the two capacitors and switches it would add to the core.
- Not kept: with the tail hold, the sensitivity of each device was measured again (1 mV gate source, mismatch off, the output phasor of a run without ripple subtracted, scratch copies of the slow run at tt on the drawn core) and weighted by the kit's threshold spread of each slow-mode fifth. XMS1 and XMS2 came first at 58 dB each, 13 dB ahead of XMNA, XMNB and the second-stage devices. A 106 fF VDD capacitor on GP1L and GP1R left their sensitivity where it was, while freezing GP2L and GP2R cut it by 7.4 dB. Each fifth of XMS1 and XMS2 then became two series pairs of 2/0.5 fingers in parallel, four times the gate area at the finger length of the replica, which carry 0.92 to 0.94 of the current of one 2/0.5 at the same gate over tt, ss, ff and -40 to 85 C (DC runs of single devices). Slow-mode PSRR read at least 48.0 dB over the 80 samples, fast mode 45.6 dB and the headroom 60.2 mV (ss_hot), but the slow-mode loop held at +1 V then peaked near 20 Hz with its phase at 162.5 deg at tt and 172.6 deg at ff_cold, so pm_amp_slow had no figure there (make signoff on the tree of 5dad76c). That is the low-frequency balance of the note on the right-half-plane pole; what in the stacked sources tips it was not analysed.

## An input common mode above VCM did not settle at the ss corners

The ports of goaz_stage allowed an input common mode within 0.1 V of VCM, but no bench had moved it. With
2 kohm in each input and the common mode at VCM + 0.1 V, the step gave no 0.1% settling figure within P2
in either mode at ss_cold and ss_hot, and the step that settles grew to 1.36 to 1.66 V there (signoff sim of
settle_fast and settle_slow at the four corners, extracted core, commit b9f0916). At VCM + 0.05 V it
settles in 68.4 ns fast and 290 ns slow (ss_hot), and from VCM - 0.1 V to VCM + 0.05 V gain and offset
hold (function and offset, same commit). Why the high side fails was not analysed.

- Fix: the stated range became VCM - 0.1 V to VCM + 0.05 V, the span that those runs held at every
  corner on commit b9f0916; the note on the slow-mode offset below ends it at VCM.

## The slow-mode offset after auto-zero reached 1.06 mV

The offset deck ran fast mode only. Once it also ran slow mode, with its phase pins driven by
sky130_fd_sc_hd__buf_2 cells, sample 16 at ff_cold read 1.062 mV against 1 mV and sample 4 read
0.722 mV (signoff sim of offset at ff_cold, extracted core, commit a13d3e5). In slow mode the core's own
offset is about twice its fast-mode one, and in sample 16 the core input TP - TN moved from 8.21 mV at the
end of P1E to 8.88 mV at the end of P2, so auto-zero stored 0.67 mV less than the core had in P2. Over the
same span the core input common mode fell from 0.920 to 0.891 V, the output common mode from 0.920 to
0.844 V and CMT from 0.701 to 0.679 V, and the first-stage common mode rose from 0.726 to 0.752 V
(scratch copies of the slow run of that sample, extracted core). The first-stage loop refreshed through
P1, so at the end of P1E its refresh capacitors still sat on X1, X2 and CMT beside the one-unit sense
capacitors, and in P2 the sense capacitors held it alone. The common modes stepped between the two states,
and the mismatch of the slow-mode fifths turned the steps into a differential one.

Single changes on sample 16, with the draws of every other device kept (scratch copies, ideal capacitors
where named): 300 fF more from X1 and X2 to CMT read 0.351 mV, and the common modes at the two instants
then agreed within 0.1 mV (input), 5.5 mV (output) and 0.2 mV (CMT); three times the output loop's sense
capacitor read 1.128 mV, and both 0.532 mV; the start-up devices' gates on VSS read 1.350 mV (why this
made it worse was not analysed); the tail boost free in slow mode read 0.972 mV. Sense and refresh
capacitors of the first-stage loop at two, four and six units' area read 0.758, 0.515 and 0.420 mV on
sample 16 and 0.395, 0.140 and 0.034 mV on sample 4.

- Not kept: four and six units' area in both modes. The X nodes then carry the capacitors in fast mode
  too, and pm_az_fast read 42.5 and 40.5 deg at ff_cold against 45 deg (signoff sim of loop_fast).
- Not kept: about 310 fF more from each X node to CMT in slow mode only, through an NMOS switch on MODEC.
  Over 20 samples it read at most 0.379 mV slow at ff_cold, 0.458 mV at tt and 0.502 mV at ss_hot, and
  pm_az_fast 45.9 deg at ff_cold (signoff sim, extracted core), but a stronger first-stage loop passes
  more supply ripple to the tail: sample 11 read 37.0 dB slow-mode PSRR at tt and 35.7 dB at ff_cold, and
  with 100 to 230 fF still 37.2 to 37.9 dB at tt, against 40.4 and 39.7 dB with the switch open (scratch
  copies of the PSRR deck's slow run).
- Fix: the first-stage loop refreshes in PR, which ends two ticks before P1E, so auto-zero stores the
  offset with the loop as it stands in P2. Its four refresh switches take PRT and PRC; the PRT driver grew
  by a quarter for their gates, and the held states of the loop and gain decks pin the refresh capacitors,
  which float in the azo state now. The scratch copy of sample 16 of commit a13d3e5 read 0.343 mV slow at
  ff_cold, and sample 11 of the slow-mode switch design with its switch open read 41.0 dB slow-mode PSRR at
  tt and 40.1 dB at ff_cold, against 40.4 and 39.7 dB. On the changed tree, at ff_cold over 20 samples, the
  offset reads at most 0.472 mV fast and 0.432 mV slow, PSRR 44.1 dB fast and 39.9 dB slow (sample 11
  alone below 40 dB), pm_amp, pm_az and pm_cm 81.5, 54.1 and 85.7 deg fast and 89.2, 65.0 and 85.2 deg
  slow, DC gain at least 89.6 dB, and start-up at ss_cold 1.90 us (signoff sim of offset, psrr, loop_fast,
  loop_slow and gain at ff_cold and startup at ss_cold, extracted core). pm_az rose because the refresh
  capacitors no longer load X and CMT when P1E opens. Slow-mode PSRR stays short of 40 dB. Over the
  other corners the offset reads at most 0.739 mV fast and 0.575 mV slow (ss_cold), 0.428 and 0.469 mV
  at tt and 0.477 and 0.537 mV at ss_hot (signoff sim of offset, 20 samples a corner, same tree).
- Cost: the CI run of commit 6eda253 confirmed the figures above and gave the rest. The first-stage common
  mode in P2 now sits 20 mV higher at ss_cold (0.771 against 0.751 V at rest, settle_fast, that CI run
  against signoff sim on commit a13d3e5). Fast-mode settling to 0.1% reads 40.3 ns at tt and 56.2 ns at
  ss_cold against 31.7 and 50.4 ns, the 0.01% stretch row 78.3 ns at ss_hot against 64.0 ns, and the slew
  boost ratio 2.91 at ss_cold against 3.20 (57.7 and 19.8 V/us against 61.7 and 19.3 V/us, signoff sim of
  slew on a13d3e5), below its stretch goal of 3; it stands in signoff/pending. The fast-mode step at
  VCM + 0.05 V no longer settles within 80 ns at ss_hot, so the stated input common-mode range ends at
  VCM. The clamped run of the slew deck holds PR high, so the refresh switches there also join X1 and X2
  to VBX in P2. Why the refresh in PR lifts the common mode, and how to bring it back, was not analysed
  in this change.

## CI ran past its time limit

The CI run of commit a8a35b6 on a clean clone took 7670 s of wall time on 8 cores, where the run of
6eda253, with the same figures, had taken 3679 s, and the project's CI stopped its run of a8a35b6 at its
limit of 7200 s. Its runs summed to 64224 s, against 13188 s in the CI run of 892c003: an offset run
took 221 s on average against 23 s, since the deck runs slow mode too with kit buffers on its phase pins,
and a PSRR run 213 s against 30 s (file times of the run folders of the a8a35b6 run). Most transients were
bound to steps of at most 0.5 ns by their print step, far finer than their held phases need, and in the
decks that run several schedules the sources of the unselected ones, at level zero, still set a breakpoint
at each of their corners, and each breakpoint costs a string of short steps.

- Fix: the unselected schedules' corners lie 1 s later, past the end of every run (scripts/phases.py). The
  transients of the start-up, gain, loop, offset and PSRR decks take steps of up to 2 ns, and the slow
  runs of start-up, offset and PSRR up to 5 ns. On single runs at ss_hot (scratch copies of the a8a35b6
  run folders, 8 runs at a time on the 8 cores), with both changes: the start-up times agreed to 10 ps in
  55% of the former time with 2 ns in all three runs, and in 41% with 5 ns in the slow and short runs; the
  DC gains within 0.002 dB in 47%; PSRR within 0.04 dB in 60%; offset in 71%, where the worst sample of
  CI (ss_cold, sample 7) read 0.7360 mV against 0.7387 mV. With the 2 ns step alone, the phase margins
  agreed within 0.02 deg in fast mode and 0.001 deg in slow mode, in 56% of the time in fast mode.
  `signoff sim` of startup at ss_hot on the changed decks (2 ns, 5 ns in the slow run), alone on the machine,
  read 1.90044 us for start-up and 1.24043 us for the short reset, as the CI run of a8a35b6, in 321 s.
- Not kept: steps of up to 5 ns in the slow-mode transients of the gain and loop decks, whose held states
  then failed the hold check at ss_hot, so their figures were NaN.
- Failed in CI: the project's CI ran commit 62c2495 in 4188 s but failed. With the trapezoidal rule and
  steps of up to 2 ns the held P2 states of the gain and loop decks rang, so the gain and the slow-mode
  margins at tt and ff_cold and the fast-mode margins at ff_cold had no figure. In a clean-clone CI run
  here, stopped after 35 minutes, those held states drifted up to 1.83 mV and carried pin currents up to
  580 nA, against the hold check's 1 mV and 100 nA. Steps of 0.5 ns with the moved corners were not
  kept: the gain deck's pin current at ff_cold rose to 78 nA from 7.5 nA, near the limit, and with 1 ns
  the check failed.
- Fix: the gain and loop decks integrate with Gear's rule, with steps of up to 2 ns. On scratch copies of
  that run's folders, 8 runs at a time: the held states at tt, ss_cold and ff_cold (gain also at ss_hot)
  drifted at most 0.44 mV, with gaps of at most 0.024 mV and pin currents of at most 8.9 nA; the DC gains
  at tt, ss_hot and ff_cold read within 0.08 dB of the a8a35b6 CI run, and the margins at tt, ss_cold and
  ff_cold within 0.9 deg, in about the time of the trapezoidal rule at 2 ns. The largest move is pm_cm_fast
  at ff_cold, 84.90 against 85.71 deg. Gear's rule with steps of up to 0.5 ns read 81.59, 54.47 and
  84.87 deg there, within 0.04 deg of 2 ns, so the move comes from the rule, whose trapezoidal held state
  at 0.5 ns carried 77 nA on a pin. The CI run of ef16d0d on a clean clone here took 4339 s; every held
  state of the gain and loop decks passed the hold check (at most 0.61 mV, 0.040 mV and 9 nA).
- Noticed: the offset figure is not converged in the step. Sample 1 at ss_hot read 0.103 mV with steps of
  up to 0.25 ns, 0.130 mV with 0.5 ns and 0.134 mV with 2 ns (scratch copies, fast mode); the spread of
  about 30 uV is small beside the limit of 1 mV but larger than the change that the step makes here. Not
  analysed further.
