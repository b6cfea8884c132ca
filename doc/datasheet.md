# goaz datasheet

goaz is a fully differential switched-capacitor gain-of-two stage with input offset storage, on SKY130,
clocked at 5 MS/s (fast mode) or 1 MS/s (slow mode). The op-amp core is drawn (6778.2 um2, 78.0 x 86.9 um)
and its figures come from its extraction, with the other blocks from their schematics. Each names its run.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Common-mode reference VCM | 0.9 V |
| Bias current IREF | 10 uA into the stage |
| Load | 1 pF MIM on each output |
| Input range | plus or minus 0.5 V differential |
| Input common mode | VCM - 0.1 V to VCM (README, ports of goaz_stage) |
| Source impedance | up to 2 kohm in each input |

## Results at the typical corner

From the CI run of commit ef16d0d (2026-12-31), extracted core, tt (1.8 V, 27 C), with 100 ohm in each
input; the 2 kohm rows come from `signoff sim` of the settling decks on commit b9f0916, outside CI, before
the first-stage CMFB refreshed in PR. The other corners are in the README.

| Figure | Value | Limit |
|---|---|---|
| Closed-loop gain | 2.0005 to 2.0081 | 1.99 to 2.01 |
| Settling to 0.1%, 1 V differential step, fast mode, 100 ohm / 2 kohm sources | 40.3 / 34.5 ns | 80 ns |
| Settling to 0.01%, fast mode, 100 ohm / 2 kohm sources | 70.4 / 44.4 ns | 80 ns (stretch) |
| Settling to 0.1%, slow mode, 100 ohm / 2 kohm sources | 153 / 149 ns | 400 ns |
| Op-amp DC gain, outputs at -0.5, 0 and +0.5 V, fast / slow | 89.6 / 101.4 dB | 72 dB |
| Phase margin, amplification / auto-zero / common mode, fast | 83.2 / 54.7 / 84.1 deg | 55 / 45 / 45 deg |
| Phase margin, amplification / auto-zero / common mode, slow | 90.7 / 66.1 / 84.7 deg | 55 / 45 / 45 deg |
| Feedback factor in P2 | 0.417 | |
| Start-up from the supply ramp, fast / slow first | 1.14 / 1.90 us | 5 us |
| Power, fast / slow mode, without the phase generator | 0.868 / 0.253 mW | 1.2 / 0.3 mW |
| Slew boost ratio | 8.82 | 3 (stretch) |

Over the 20 mismatch samples of each corner, the offset after auto-zero is at most 0.736 mV in fast mode
and 0.576 mV in slow mode (both ss_cold). The PSRR at 1 MHz in the hold phase is at least 44.1 dB in fast
mode (ff_cold). In slow mode it misses its 40 dB in one sample: 39.9 dB at ff_cold, and at least 40.3 dB at
ss_cold, 40.7 dB at tt and 42.3 dB at ss_hot. The slew boost ratio is 2.91 at ss_cold, below its stretch
goal of 3.

## Not reported yet

- Offset before auto-zero.
- The input-referred noise estimate from `.noise`.

## Curves

The differential output of the fast-mode settling bench at tt, with P2 at the drivers' input
(settle_fast, extracted core, CI run of commit 892c003):

![fast-mode settling](settle_fast_tt.png)

The same for slow mode (settle_slow, extracted core, same run):

![slow-mode settling](settle_slow_tt.png)
