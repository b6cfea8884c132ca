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
