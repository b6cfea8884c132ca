# goaz datasheet

goaz is a fully differential switched-capacitor gain-of-two stage with input offset storage, on SKY130,
clocked at 5 MS/s (fast mode) or 1 MS/s (slow mode). The op-amp core is drawn (6735.3 um2, 78.0 x 86.35 um)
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

## Results at the typical corner

From `signoff run signoff/goaz.toml` on commit 9dc7993 (2026-12-25), extracted core, tt (1.8 V, 27 C). The
other corners are in the README.

| Figure | Value | Limit |
|---|---|---|
| Closed-loop gain | 2.0004 to 2.0051 | 1.99 to 2.01 |
| Settling to 0.1%, 1 V differential step, fast mode | 31.6 ns | 80 ns |
| Settling to 0.01%, fast mode | 52.9 ns | 80 ns (stretch) |
| Settling to 0.1%, slow mode | 122 ns | 400 ns |
| Op-amp DC gain, outputs at -0.5, 0 and +0.5 V, fast / slow | 89.1 / 103.5 dB | 72 dB |
| Phase margin, amplification / auto-zero / common mode, fast | 82.6 / 48.9 / 95.1 deg | 55 / 45 / 45 deg |
| Phase margin, amplification / auto-zero / common mode, slow | 91.4 / 58.9 / 89.0 deg | 55 / 45 / 45 deg |
| Feedback factor in P2 | 0.417 | |
| Start-up from the supply ramp, fast / slow first | 1.14 / 1.90 us | 5 us |
| Power, fast / slow mode, without the phase generator | 0.881 / 0.254 mW | 1.2 / 0.3 mW |
| Slew boost ratio | 3.92 | 3 (stretch) |

Over the 20 mismatch samples of each corner, the offset after auto-zero is at most 1.095 mV (ss_cold) and
the PSRR at 1 MHz at least 46.9 dB (ff_cold).

## Not reported yet

- Offset before auto-zero.
- The input-referred noise estimate from `.noise`.

## Curves

The differential output of the fast-mode settling bench at tt, with P2 at the drivers' input
(settle_fast, schematic, first cut; not yet redrawn from the extracted core):

![fast-mode settling](settle_fast_tt.png)

The same for slow mode (settle_slow, schematic, first cut):

![slow-mode settling](settle_slow_tt.png)
