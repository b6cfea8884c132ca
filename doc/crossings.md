# Crossings

The shortest benches of the stage run at the crossings of the specification's supply, temperature and
process ranges that the CI corners leave out. Each figure comes from `make crossings` (make crossings on commit 64d91ef, 2026-12-25, run alone), on the netlist that its status names.

| Crossing | Row | Figure | Limit | Status |
|---|---|---|---|---|
| ff, 1.62 V, 85 C, res and cap low | Fast-mode settling to 0.1%, 1 V differential output step, extracted core | 31.148 ns | at most 80 | met on the schematic |
| ff, 1.62 V, 85 C, res and cap low | Fast-mode settling to 0.01% | 53.72 ns | at most 80 | met on the schematic (stretch) |
| ff, 1.62 V, 85 C, res and cap low | Slow-mode settling to 0.1%, 1 V differential output step, extracted core | 142.14 ns | at most 400 | met on the schematic |
| ff, 1.62 V, 85 C, res and cap low | Op-amp open-loop DC gain over a 1 V differential output range |  dB | at least 72 | not measured |
| ff, 1.62 V, 85 C, res and cap low | Phase margin, amplification phase, fast mode |  deg | at least 55 | not measured |
| ff, 1.62 V, 85 C, res and cap low | Phase margin, auto-zero phase, fast mode |  deg | at least 45 | not measured |
| ff, 1.62 V, 85 C, res and cap low | Phase margin of the common-mode loop, fast mode |  deg | at least 45 | not measured |
| ff, 1.62 V, 85 C, res and cap low | Phase margin, amplification phase, slow mode |  deg | at least 55 | not measured |
| ff, 1.62 V, 85 C, res and cap low | Phase margin, auto-zero phase, slow mode |  deg | at least 45 | not measured |
| ff, 1.62 V, 85 C, res and cap low | Phase margin of the common-mode loop, slow mode |  deg | at least 45 | not measured |
| ff, 1.62 V, 85 C, res and cap low | Least VDS - VDSAT of the first-stage devices, both modes | 44.6 mV | at least 50 | missed on the schematic |
| ss, 1.98 V, -40 C, res and cap high | Fast-mode settling to 0.1%, 1 V differential output step, extracted core | 39.376 ns | at most 80 | met on the schematic |
| ss, 1.98 V, -40 C, res and cap high | Fast-mode settling to 0.01% | 50.65 ns | at most 80 | met on the schematic (stretch) |
| ss, 1.98 V, -40 C, res and cap high | Slow-mode settling to 0.1%, 1 V differential output step, extracted core | 178.69 ns | at most 400 | met on the schematic |
| ss, 1.98 V, -40 C, res and cap high | Op-amp open-loop DC gain over a 1 V differential output range | 92.331 dB | at least 72 | met on the schematic |
| ss, 1.98 V, -40 C, res and cap high | Phase margin, amplification phase, fast mode | 88.197 deg | at least 55 | met on the schematic |
| ss, 1.98 V, -40 C, res and cap high | Phase margin, auto-zero phase, fast mode | 53.098 deg | at least 45 | met on the schematic |
| ss, 1.98 V, -40 C, res and cap high | Phase margin of the common-mode loop, fast mode | 96.076 deg | at least 45 | met on the schematic |
| ss, 1.98 V, -40 C, res and cap high | Phase margin, amplification phase, slow mode |  deg | at least 55 | not measured |
| ss, 1.98 V, -40 C, res and cap high | Phase margin, auto-zero phase, slow mode |  deg | at least 45 | not measured |
| ss, 1.98 V, -40 C, res and cap high | Phase margin of the common-mode loop, slow mode |  deg | at least 45 | not measured |
| ss, 1.98 V, -40 C, res and cap high | Least VDS - VDSAT of the first-stage devices, both modes | 113.22 mV | at least 50 | met on the schematic |
| sf, 1.8 V, 27 C | Fast-mode settling to 0.1%, 1 V differential output step, extracted core | 30.543 ns | at most 80 | met on the schematic |
| sf, 1.8 V, 27 C | Fast-mode settling to 0.01% | 49.149 ns | at most 80 | met on the schematic (stretch) |
| sf, 1.8 V, 27 C | Slow-mode settling to 0.1%, 1 V differential output step, extracted core | 119.62 ns | at most 400 | met on the schematic |
| sf, 1.8 V, 27 C | Op-amp open-loop DC gain over a 1 V differential output range | 88.661 dB | at least 72 | met on the schematic |
| sf, 1.8 V, 27 C | Phase margin, amplification phase, fast mode | 83.129 deg | at least 55 | met on the schematic |
| sf, 1.8 V, 27 C | Phase margin, auto-zero phase, fast mode | 49.679 deg | at least 45 | met on the schematic |
| sf, 1.8 V, 27 C | Phase margin of the common-mode loop, fast mode | 95.577 deg | at least 45 | met on the schematic |
| sf, 1.8 V, 27 C | Phase margin, amplification phase, slow mode | 92.433 deg | at least 55 | met on the schematic |
| sf, 1.8 V, 27 C | Phase margin, auto-zero phase, slow mode | 58.549 deg | at least 45 | met on the schematic |
| sf, 1.8 V, 27 C | Phase margin of the common-mode loop, slow mode | 88.769 deg | at least 45 | met on the schematic |
| sf, 1.8 V, 27 C | Least VDS - VDSAT of the first-stage devices, both modes | 75.466 mV | at least 50 | met on the schematic |
| fs, 1.8 V, 27 C | Fast-mode settling to 0.1%, 1 V differential output step, extracted core | 32.5 ns | at most 80 | met on the schematic |
| fs, 1.8 V, 27 C | Fast-mode settling to 0.01% | 55.157 ns | at most 80 | met on the schematic (stretch) |
| fs, 1.8 V, 27 C | Slow-mode settling to 0.1%, 1 V differential output step, extracted core | 129.6 ns | at most 400 | met on the schematic |
| fs, 1.8 V, 27 C | Op-amp open-loop DC gain over a 1 V differential output range | 94.785 dB | at least 72 | met on the schematic |
| fs, 1.8 V, 27 C | Phase margin, amplification phase, fast mode |  deg | at least 55 | not measured |
| fs, 1.8 V, 27 C | Phase margin, auto-zero phase, fast mode |  deg | at least 45 | not measured |
| fs, 1.8 V, 27 C | Phase margin of the common-mode loop, fast mode |  deg | at least 45 | not measured |
| fs, 1.8 V, 27 C | Phase margin, amplification phase, slow mode | 90.149 deg | at least 55 | met on the schematic |
| fs, 1.8 V, 27 C | Phase margin, auto-zero phase, slow mode | 58.776 deg | at least 45 | met on the schematic |
| fs, 1.8 V, 27 C | Phase margin of the common-mode loop, slow mode | 89.051 deg | at least 45 | met on the schematic |
| fs, 1.8 V, 27 C | Least VDS - VDSAT of the first-stage devices, both modes | 81.594 mV | at least 50 | met on the schematic |
| ss devices, res and cap low, 1.62 V, 85 C | Fast-mode settling to 0.1%, 1 V differential output step, extracted core | 34.533 ns | at most 80 | met on the schematic |
| ss devices, res and cap low, 1.62 V, 85 C | Fast-mode settling to 0.01% | 41.516 ns | at most 80 | met on the schematic (stretch) |
| ss devices, res and cap low, 1.62 V, 85 C | Slow-mode settling to 0.1%, 1 V differential output step, extracted core | 168.45 ns | at most 400 | met on the schematic |
| ss devices, res and cap low, 1.62 V, 85 C | Op-amp open-loop DC gain over a 1 V differential output range | 86.848 dB | at least 72 | met on the schematic |
| ss devices, res and cap low, 1.62 V, 85 C | Phase margin, amplification phase, fast mode |  deg | at least 55 | not measured |
| ss devices, res and cap low, 1.62 V, 85 C | Phase margin, auto-zero phase, fast mode |  deg | at least 45 | not measured |
| ss devices, res and cap low, 1.62 V, 85 C | Phase margin of the common-mode loop, fast mode |  deg | at least 45 | not measured |
| ss devices, res and cap low, 1.62 V, 85 C | Phase margin, amplification phase, slow mode | 84.13 deg | at least 55 | met on the schematic |
| ss devices, res and cap low, 1.62 V, 85 C | Phase margin, auto-zero phase, slow mode | 56.203 deg | at least 45 | met on the schematic |
| ss devices, res and cap low, 1.62 V, 85 C | Phase margin of the common-mode loop, slow mode | 83.547 deg | at least 45 | met on the schematic |
| ss devices, res and cap low, 1.62 V, 85 C | Least VDS - VDSAT of the first-stage devices, both modes | 24.03 mV | at least 50 | missed on the schematic |
| ff devices, res and cap high, 1.98 V, -40 C | Fast-mode settling to 0.1%, 1 V differential output step, extracted core | 34.654 ns | at most 80 | met on the schematic |
| ff devices, res and cap high, 1.98 V, -40 C | Fast-mode settling to 0.01% | 42.316 ns | at most 80 | met on the schematic (stretch) |
| ff devices, res and cap high, 1.98 V, -40 C | Slow-mode settling to 0.1%, 1 V differential output step, extracted core | 139.12 ns | at most 400 | met on the schematic |
| ff devices, res and cap high, 1.98 V, -40 C | Op-amp open-loop DC gain over a 1 V differential output range | 91.637 dB | at least 72 | met on the schematic |
| ff devices, res and cap high, 1.98 V, -40 C | Phase margin, amplification phase, fast mode |  deg | at least 55 | not measured |
| ff devices, res and cap high, 1.98 V, -40 C | Phase margin, auto-zero phase, fast mode | 54.091 deg | at least 45 | met on the schematic |
| ff devices, res and cap high, 1.98 V, -40 C | Phase margin of the common-mode loop, fast mode |  deg | at least 45 | not measured |
| ff devices, res and cap high, 1.98 V, -40 C | Phase margin, amplification phase, slow mode |  deg | at least 55 | not measured |
| ff devices, res and cap high, 1.98 V, -40 C | Phase margin, auto-zero phase, slow mode |  deg | at least 45 | not measured |
| ff devices, res and cap high, 1.98 V, -40 C | Phase margin of the common-mode loop, slow mode |  deg | at least 45 | not measured |
| ff devices, res and cap high, 1.98 V, -40 C | Least VDS - VDSAT of the first-stage devices, both modes | 133.02 mV | at least 50 | met on the schematic |
