# Bench run times

Each bench's runs in the CI run of commit 892c003 on a clean clone, with signoff run of goaz.toml (-j 8) and goaz_ota.toml (-j 2) side by side, one ngspice thread a run. A run's time spans the writing of its
deck to its last output, so it holds the simulation and the measurement script.

| Configuration | Bench | Runs | Mean, s | Longest, s | Total, s |
|---|---|---|---|---|---|
| goaz | function | 4 | 70 | 83 | 279 |
| goaz | gain | 4 | 356 | 379 | 1422 |
| goaz | headroom | 4 | 84 | 93 | 336 |
| goaz | loop_fast | 4 | 288 | 317 | 1152 |
| goaz | loop_slow | 4 | 369 | 375 | 1476 |
| goaz | offset | 80 | 23 | 31 | 1861 |
| goaz | power | 1 | 47 | 47 | 47 |
| goaz | psrr | 80 | 30 | 38 | 2418 |
| goaz | recovery | 4 | 55 | 68 | 219 |
| goaz | settle_fast | 4 | 35 | 42 | 142 |
| goaz | settle_slow | 4 | 113 | 127 | 450 |
| goaz | slew | 4 | 28 | 33 | 112 |
| goaz | startup | 4 | 411 | 493 | 1646 |
| goaz | stress | 4 | 45 | 49 | 181 |
| goaz | tgate_ron | 4 | 5 | 5 | 20 |
| goaz_ota | gain | 4 | 356 | 384 | 1425 |

All runs together take 13188 s of one core, 27.5 minutes on 8 cores.
