# Bench run times

Each bench's runs in the CI run of commit ef16d0d on a clean clone, with signoff run of goaz.toml (-j 8) and goaz_ota.toml (-j 2) side by side, one ngspice thread a run. A run's time spans the writing of its
deck to its last output, so it holds the simulation and the measurement script.

| Configuration | Bench | Runs | Mean, s | Longest, s | Total, s |
|---|---|---|---|---|---|
| goaz | function | 4 | 163 | 185 | 651 |
| goaz | gain | 4 | 484 | 587 | 1935 |
| goaz | headroom | 4 | 201 | 216 | 805 |
| goaz | loop_fast | 4 | 609 | 707 | 2435 |
| goaz | loop_slow | 4 | 574 | 846 | 2295 |
| goaz | offset | 80 | 138 | 187 | 11021 |
| goaz | power | 1 | 174 | 174 | 174 |
| goaz | psrr | 80 | 110 | 156 | 8768 |
| goaz | recovery | 4 | 146 | 179 | 585 |
| goaz | settle_fast | 4 | 80 | 94 | 321 |
| goaz | settle_slow | 4 | 289 | 320 | 1156 |
| goaz | slew | 4 | 85 | 99 | 342 |
| goaz | startup | 4 | 525 | 651 | 2099 |
| goaz | stress | 4 | 114 | 123 | 458 |
| goaz | tgate_ron | 4 | 14 | 15 | 55 |
| goaz_ota | gain | 4 | 466 | 575 | 1866 |

All runs together take 34964 s of one core, 72.8 minutes on 8 cores.
