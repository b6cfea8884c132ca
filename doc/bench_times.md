# Bench run times

Each bench's runs in signoff run of signoff/goaz.toml (-j 6) and signoff/goaz_ota.toml (-j 2) side by side on commit 9dc7993, one ngspice thread a run. A run's time spans the writing of its
deck to its last output, so it holds the simulation and the measurement script.

| Configuration | Bench | Runs | Mean, s | Longest, s | Total, s |
|---|---|---|---|---|---|
| goaz | function | 4 | 58 | 70 | 234 |
| goaz | gain | 4 | 275 | 294 | 1099 |
| goaz | headroom | 4 | 74 | 78 | 298 |
| goaz | loop_fast | 4 | 181 | 204 | 723 |
| goaz | loop_slow | 4 | 335 | 369 | 1342 |
| goaz | offset | 80 | 28 | 35 | 2218 |
| goaz | power | 1 | 57 | 57 | 57 |
| goaz | psrr | 80 | 43 | 50 | 3460 |
| goaz | recovery | 4 | 66 | 73 | 264 |
| goaz | settle_fast | 4 | 31 | 36 | 126 |
| goaz | settle_slow | 4 | 109 | 111 | 437 |
| goaz | slew | 4 | 31 | 36 | 122 |
| goaz | startup | 4 | 420 | 444 | 1681 |
| goaz | stress | 4 | 44 | 53 | 178 |
| goaz | tgate_ron | 4 | 5 | 5 | 20 |
| goaz_ota | gain | 4 | 282 | 289 | 1128 |

All runs together take 13385 s of one core, 27.9 minutes on 8 cores.
