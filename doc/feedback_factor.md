# Feedback factor in the amplification phase

In P2 each side of the stage closes the loop through Cf alone, so the feedback factor is

    beta = Cf / (Cs + Cf + Cp)

with Cs = Cf = 500 fF (four MIM units of 125 fF each) and Cp the load that the core input (TP or TN) carries
besides the two capacitors. It sets the closed-loop bandwidth, beta times the op-amp's unity-gain
frequency, and so the settling time.

## Budget

The terms are hand estimates from the device sizes (Cox of 8.3 fF/um2 for nfet_01v8, 0.3 fF/um of
overlap). The total is the loop benches' own reading.

| Term | Estimate | Basis |
|---|---|---|
| Input pair gate | 62 fF | 28 um x 0.35 um, two thirds of the channel plus overlap |
| Level shifts to the nested block | 71 fF | CLA (106 fF) in series with the GNA gates (85 fF), CLD (53 fF) in series with the GPB gates (45 fF) |
| Auto-zero gate and its dummy | 14 fF | XMB 6 um, XMN and XMP 2 um each, and the dummy halves XDN and XDP, overlap and junction |
| Top-plate wiring | 20 fF | the stage's estimated wire load on TP and TN |
| Total Cp | 167 fF | sum of the estimates |
| beta | 0.428 | 500 / (1000 + 167) |

The loop benches print feedback_factor_amp, the ratio of the differential top-plate voltage to the
differential output at 1 MHz in the held amplification phase. It reads 0.428 at ss_cold on the schematic
(loop_fast, ss_cold, schematic), which puts Cp at 168 fF. The smaller boosted gates took beta from 0.356
in the first cut to this figure. The drawn core adds the input wiring of its layout, and its figures
stand in the CI run's loop_fast results.
