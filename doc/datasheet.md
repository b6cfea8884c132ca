# goaz datasheet

goaz is a fully differential switched-capacitor gain-of-two stage with input offset storage, on SKY130,
clocked at 5 MS/s (fast mode) or 1 MS/s (slow mode). The figures here are from the schematic; no block is
drawn yet. Each names its run.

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

From `signoff run signoff/goaz.toml` in the CI run (`.ci/run` on a clean clone of commit e446b20,
2026-12-25), schematic, tt (1.8 V, 27 C). The other corners are in the README.

| Figure | Value | Limit |
|---|---|---|
| Closed-loop gain | 1.9999 to 2.0011 | 1.99 to 2.01 |
| Settling to 0.1%, 1 V differential step, fast mode | 52.1 ns | 80 ns |
| Settling to 0.01%, fast mode | 70.3 ns | 80 ns (stretch) |
| Settling to 0.1%, slow mode | 262 ns | 400 ns |
| Op-amp DC gain, outputs at -0.5, 0 and +0.5 V, fast / slow | 98.0 / 86.8 dB | 72 dB |
| Phase margin, amplification / auto-zero / common mode, fast | 88.3 / 57.7 / 60.0 deg | 55 / 45 / 45 deg |
| Phase margin, amplification / auto-zero / common mode, slow | 88.0 / 51.5 / 63.8 deg | 55 / 45 / 45 deg |
| Offset after auto-zero, worst of 20 samples | 0.237 mV | 1 mV |
| PSRR at 1 MHz in the hold phase, worst of 20 samples | 51.4 dB | 40 dB |
| Start-up from the supply ramp, fast / slow | 1.14 / 3.90 us | 5 us |
| Power, fast / slow mode, without the phase generator | 0.703 / 0.164 mW | 1.2 / 0.3 mW |
| Slew boost ratio | 2.14 | 3 (stretch) |

The auto-zero margin is the lower of the two auto-zero states, with the coupled gates clamped (PR high)
and with the nested path live.

## Not reported yet

- Area, which comes with the drawn core.
- Offset before auto-zero.
- The input-referred noise estimate from `.noise`.

## Curves

The differential output of the fast-mode settling bench at tt, with P2 at the drivers' input
(settle_fast, schematic):

![fast-mode settling](settle_fast_tt.png)

The same for slow mode (settle_slow, schematic):

![slow-mode settling](settle_slow_tt.png)
