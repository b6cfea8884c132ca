# goaz

goaz is a fully differential, auto-zeroed switched-capacitor stage with a gain of two, on SKY130, for
the sampled-data front ends of mixed-signal chips. Each side samples its input on Cs and Cf while the
op-amp sits in unity gain, so the capacitors also store its offset (input offset storage). In the
amplification phase Cf flips to the output and Cs goes to VCM. It settles a 1 V differential step to
0.1% in 80 ns at 5 MS/s (fast mode) or 400 ns at 1 MS/s (slow mode), from 1.62 to 1.98 V and -40 to 85 C.

The op-amp is a telescopic cascode first stage and an inverter second stage with Miller capacitors and
nulling resistors, plus a nested class-AB feedforward block after A. Pena Perez and F. Maloberti,
"Performance Enhanced Op-Amp for 65nm CMOS Technologies and Below", Proc. IEEE ISCAS 2012, Section III.A.
Its class-AB outputs reach the first-stage PMOS sources, the PMOS cascode gates, the second-stage PMOS
and the tail through coupling capacitors and boost the current into the compensation capacitors
during slewing. In slow mode the tail gates stay at their rest level, so the boost reaches the PMOS side
alone.

```
              P1             P1E (opens first)
  INP ──TG──┬──||Cs──┬───────TG───────┐
            │        │    ┌─────────┐ │
            └─TG─||Cf┴────┤ goaz_ota├─┴──┬── OUTP ── 1 pF
      P2: Cf bottom → OUTP │ + nested│    │
      P2: Cs bottom → VCM  │  block  │    goaz_cmfb (outputs to the second-stage sinks,
  INN  (mirror image)  ────┤         ├─── X1 and X2 to the tail)
                           └────┬────┘
  IREF ── goaz_bias (x1 fast, x0.2 slow) ── replica levels and IBNC
  P1 P1E P2 PR PRE MODE ── goaz_drv ── true and complement gate drives
```

## Blocks

| Cell | File | Contents |
|---|---|---|
| goaz_ota | spice/ota.spice, spice/nested.spice | telescopic first stage, inverter second stage, Miller capacitors with MODE-switched res_high_po nulling resistors, link capacitors, and goaz_nested; drawn by layout/goaz_ota.py |
| goaz_nested | spice/nested.spice | four class-AB branches with switched-capacitor level shifts, coupling capacitors and the PR restore switches |
| goaz_cmfb | spice/cmfb.spice | switched-capacitor CMFB of the outputs (through the second-stage sinks) and of the first-stage outputs (through the tail), first-stage ties and presets |
| goaz_bias | spice/bias.spice | mirrors IREF into the replica levels VBN, VBP, VBPC and VBX and the cascode bias, x1 or x0.2 by MODE |
| goaz_boost, goaz_boot | spice/tgate.spice | a line booster for each of P1 and P2, and the bootstrap of the auto-zero and feedback gates |
| goaz_tg_in, _az, _cm, _fb, _sm, _pre, _tie | spice/tgate.spice | transmission gates with boosted NMOS halves, one subcircuit a size |
| goaz_drv | spice/drv.spice | matched true and complement drives of the phases and the boost phases |
| goaz_stage | spice/stage.spice | capacitor network and switches around the leaf cells |

Every circuit is hand-written SPICE on nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po. The PWL phase
sources in benches/phases are typed out by scripts/phases.py, and the held-state pins of the loop and gain
benches by scripts/holds.py (`make build` runs both). The op-amp core is drawn and extracted, and every
bench of the stage simulates its extraction (doc/goaz_ota_layout.md).

## Ports of goaz_stage

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | differential input, plus or minus 0.5 V; common mode from VCM - 0.1 V to VCM; source impedance up to 2 kohm |
| OUTP, OUTN | output | differential output, plus or minus 1 V, valid 5 ns before P2 falls, 1 pF each |
| AOP, AON | output | op-amp core outputs; the level above ties them to OUTP and OUTN, and the loop benches break the loop there |
| CMTC, CMTG | output, input | first-stage CMFB control and tail gate; the level above ties them, and the loop benches break that loop there |
| VCM | input | common-mode reference, 0.9 V |
| IREF | input | 10 uA sunk into the stage |
| P1, P1E, P2, P1B, P2B, PR, PRE, MODE | input | phases, each given as the tick on which it rises and the tick on which it falls: P1 rises 0, falls 9; P1E 0, 8; P1B 1, 9; PR 0, 6; P2 10, 19; P2B 11, 19; PRE and PR high in reset; MODE 1 is fast mode |

A sample is 20 ticks, and a tick is 10 ns in fast mode and 50 ns in slow mode. A phase is high from its
rising tick to its falling tick, so P1 and P2 last 9 ticks each. P1 falls a tick before P2 rises and P2 a
tick before the next P1 rises; they never change on the same edge. The benches drive every edge in 0.2 ns
through 100 ohm (scripts/phases.py). The phase generator that will make these phases from CLK, RST_N and
SPEED is not built yet, so every bench clocks goaz_stage directly.

The input common-mode range and the source impedance above are what `signoff sim` of the settle_fast,
settle_slow, function and offset decks held at tt, ss_cold, ss_hot and ff_cold on commit b9f0916, outside
CI, with the extracted core, 2 kohm in each input and the input common mode moved in 50 mV steps by
`--at rin=2k --at vic=...` (offset with its 20 samples a corner). At VCM + 0.05 V the fast-mode step does not
settle to 0.1% within 80 ns at ss_hot since the first-stage CMFB refreshes in PR (commit 6eda253), so the
stated range ends at VCM; the runs of b9f0916 held from VCM - 0.1 V to VCM, and that span was not run
again on the current tree. From VCM - 0.1 V to VCM + 0.05 V the closed-loop gain (fast mode, as the
function deck runs) stays within 1.9983 to 2.0080 and the offset after auto-zero is at most 0.742 mV (tt,
VCM - 0.1 V). The 0.01% stretch row holds there only from VCM - 0.05 V to VCM. VCM + 0.1 V fails: at
ss_cold and ss_hot the step does not settle to 0.1% within P2 in either mode (at tt it takes 65.4 ns fast
and 221 ns slow); gain and offset were not run there. An earlier run of the function deck at tt alone,
with the op-amp core from its schematic, gave a gain within 1.99 to 2.01 for an input common mode of 0.8
to 1.0 V (recorded in commit be97d94); it tried no other corner, no settling and no offset.

## Results

The figures below come from the CI run of commit ef16d0d (2026-12-31), `.ci/run` on a clean clone with an
empty HOME, which runs `make test`: `signoff run signoff/goaz.toml` and `signoff run signoff/goaz_ota.toml`
side by side, with the op-amp core extracted from its layout and every other block from its schematic, at
tt, ss_cold, ss_hot and ff_cold, and with 20 fixed-seed mismatch samples at each corner for offset and PSRR.
The phase generator is not built, so the benches clock goaz_stage from the bench and the power rows leave
out the logic; the offset deck alone drives its phase pins through sky130_fd_sc_hd__buf_2 cells. The worst
figure is over every corner, level and sample. That run took 4339 s of wall time on 8 cores. Every bench
drives the inputs through 100 ohm; the rows marked 2 kohm come from `signoff sim` of the same decks with
2 kohm in each input and the input common mode at VCM (`--at rin=2k --at vic=0`), on commit b9f0916,
outside CI, before the first-stage CMFB moved its refresh into PR, and were not run again since. With
2 kohm the output moves away during the two ticks between P1E falling and P2 rising, so the step that
settles grows from 1 V to 1.29 to 1.48 V.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| Closed-loop gain | 1.99 to 2.01 | 2.0005 to 2.0081 | 2.0081 (tt), least 1.9982 (ss_cold) | met |
| Start-up to valid samples | at most 5 us | 1.14 us fast, 1.90 us slow | 1.90 us (ss_hot) | met |
| Settling to 0.1%, fast mode, 100 ohm sources | at most 80 ns | 40.3 ns | 56.2 ns (ss_cold) | met |
| Settling to 0.1%, fast mode, 2 kohm sources | at most 80 ns | 34.5 ns | 50.3 ns (ss_cold) | met, outside CI |
| Settling to 0.1%, slow mode, 100 ohm sources | at most 400 ns | 153 ns | 209 ns (ss_hot) | met |
| Settling to 0.1%, slow mode, 2 kohm sources | at most 400 ns | 149 ns | 207 ns (ss_hot) | met, outside CI |
| Op-amp DC gain, 1 V output range, both modes | at least 72 dB | 89.6 dB | 89.4 dB (ss_hot) | met |
| Op-amp DC gain, drawn core alone (goaz_ota.toml) | at least 72 dB | 89.6 dB | 89.4 dB (ss_hot) | met, SIGNOFF PASS |
| Phase margin, amplification, fast | at least 55 deg | 83.2 deg | 81.6 deg (ff_cold) | met |
| Phase margin, auto-zero, fast | at least 45 deg | 54.7 deg | 54.5 deg (ff_cold) | met |
| Phase margin, common mode, fast | at least 45 deg | 84.1 deg | 82.5 deg (ss_hot) | met |
| Phase margin, amplification, slow | at least 55 deg | 90.7 deg | 89.1 deg (ff_cold) | met |
| Phase margin, auto-zero, slow | at least 45 deg | 66.1 deg | 61.4 deg (ss_cold) | met |
| Phase margin, common mode, slow | at least 45 deg | 84.7 deg | 84.7 deg (tt) | met |
| Offset after auto-zero, fast mode, 20 samples a corner | at most 1 mV | 0.437 mV | 0.736 mV (ss_cold) | met |
| Offset after auto-zero, slow mode, 20 samples a corner | at most 1 mV | 0.470 mV | 0.576 mV (ss_cold) | met |
| PSRR at 1 MHz, hold, fast mode, 20 samples a corner | at least 40 dB | 45.6 dB | 44.1 dB (ff_cold) | met |
| PSRR at 1 MHz, hold, slow mode, 20 samples a corner | at least 40 dB | 40.7 dB | 39.9 dB (ff_cold), 1 of 80 samples below 40 dB | missed |
| Power, fast mode, tt | at most 1.2 mW | 0.868 mW | | met |
| Power, slow mode, tt | at most 0.3 mW | 0.253 mW | | met |
| Settling to 0.01%, fast (stretch), 100 ohm sources | at most 80 ns | 70.4 ns | 78.3 ns (ss_hot) | met |
| Settling to 0.01%, fast (stretch), 2 kohm sources | at most 80 ns | 44.4 ns | 66.1 ns (ss_hot) | met, outside CI |
| Slew boost ratio (stretch) | at least 3 | 8.82 | 2.91 (ss_cold) | missed |
| Recovery after a plus or minus 1 V sample (project) | at most 2 samples | 1 | 1 | met |
| Start-up after a 100 ns reset (project) | at most 2.5 us | 1.04 us | 1.44 us (ss_cold) | met |
| First-stage headroom, both modes (project) | at least 50 mV | 112.8 mV | 67.8 mV (ss_hot) | met |
| Oxide stress of boosted devices over VDD (project) | at most 0 V | 0.086 V | 0.086 V (tt) | missed |
| Switch resistance, signal gates (project) | at most 2 kohm | 166 to 256 ohm | 901 ohm (input, ss_cold) | met |
| Switch resistance, small CMFB gates (project) | at most 20 kohm | 1.28 kohm | 7.04 kohm (ss_cold) | met |
| Model, logic and flow rows | | | | not built |

The missed rows stand in signoff/pending with their figures. The first-stage CMFB refreshes in PR since
commit 6eda253, which met the slow-mode offset row. It also raised the first-stage common mode in P2 by
20 mV at ss_cold (settle_fast, `signoff sim` of commit a13d3e5 against the CI run of 6eda253), fast-mode
settling to 0.1% at tt rose from 31.7 to 40.3 ns (make signoff of commit 61da72b against that CI run), and
the slew boost ratio at ss_cold fell from 3.20 (`signoff sim` of slew on a13d3e5) to 2.91, below its
stretch limit; the cause is not analysed further (design notes). The drawn core is clean in Magic and KLayout
DRC, matches its schematic in netgen LVS and takes 6778.2 um2. Each bench's run time is in
doc/bench_times.md, and the crossings of the ranges beyond CI are in doc/crossings.md; both come from
runs of earlier commits, which they name.

## Commands

```
make sim        # whole stage at tt, fast mode: function and settling figures, and build/sim/settle_fast_tt.png
make test       # pytest on the measurement code, then signoff run on both configurations side by side
make layout     # build/gds/goaz_ota.gds from layout/goaz_ota.py (doc/goaz_ota_layout.md)
make crossings  # the shortest benches at the crossings of the ranges, outside CI (doc/crossings.md)
```

Each target builds the virtual environment that it needs under build/venv from requirements.txt, so
`make sim` runs on a fresh clone. `.ci/run` checks the tools, calls `make test` and prints its wall time.
The project imports numpy, scipy, matplotlib, pytest and klayout, all served by PyPI. The layout script
runs on $PYTHON_EXE when it is set, else on the environment's klayout.

The project needs the command `signoff`, the machine's sign-off tool, which runs the benches at every
corner and mismatch sample and judges each figure against the locked limits in signoff/goaz.limits.toml
and signoff/goaz_ota.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure stands in signoff/pending, which lists what is missed or not built yet.
