# Crossings

The shortest benches of the stage run at the crossings of the specification's supply, temperature and
process ranges that the CI corners leave out. Each figure comes from `make crossings` (make crossings on commit 892c003), on the netlist that its status names.

| Crossing | Row | Figure | Limit | Status |
|---|---|---|---|---|
| ff, 1.62 V, 85 C, res and cap low | Fast-mode settling to 0.1%, 1 V differential output step, extracted core | 31.099 ns | at most 80 | met on the schematic |
| ff, 1.62 V, 85 C, res and cap low | Fast-mode settling to 0.01% | 53.808 ns | at most 80 | met on the schematic (stretch) |
| ff, 1.62 V, 85 C, res and cap low | Slow-mode settling to 0.1%, 1 V differential output step, extracted core | 143.52 ns | at most 400 | met on the schematic |
| ff, 1.62 V, 85 C, res and cap low | Op-amp open-loop DC gain over a 1 V differential output range |  dB | at least 72 | not measured |
| ff, 1.62 V, 85 C, res and cap low | Phase margin, amplification phase, fast mode |  deg | at least 55 | not measured |
| ff, 1.62 V, 85 C, res and cap low | Phase margin, auto-zero phase, fast mode |  deg | at least 45 | not measured |
| ff, 1.62 V, 85 C, res and cap low | Phase margin of the common-mode loop, fast mode |  deg | at least 45 | not measured |
| ff, 1.62 V, 85 C, res and cap low | Phase margin, amplification phase, slow mode |  deg | at least 55 | not measured |
| ff, 1.62 V, 85 C, res and cap low | Phase margin, auto-zero phase, slow mode |  deg | at least 45 | not measured |
| ff, 1.62 V, 85 C, res and cap low | Phase margin of the common-mode loop, slow mode |  deg | at least 45 | not measured |
| ff, 1.62 V, 85 C, res and cap low | Least VDS - VDSAT of the first-stage devices, both modes | 44.589 mV | at least 50 | missed on the schematic |
| ss, 1.98 V, -40 C, res and cap high | Fast-mode settling to 0.1%, 1 V differential output step, extracted core | 39.116 ns | at most 80 | met on the schematic |
| ss, 1.98 V, -40 C, res and cap high | Fast-mode settling to 0.01% | 51.669 ns | at most 80 | met on the schematic (stretch) |
| ss, 1.98 V, -40 C, res and cap high | Slow-mode settling to 0.1%, 1 V differential output step, extracted core | 171.84 ns | at most 400 | met on the schematic |
| ss, 1.98 V, -40 C, res and cap high | Op-amp open-loop DC gain over a 1 V differential output range | 92.805 dB | at least 72 | met on the schematic |
| ss, 1.98 V, -40 C, res and cap high | Phase margin, amplification phase, fast mode | 88.595 deg | at least 55 | met on the schematic |
| ss, 1.98 V, -40 C, res and cap high | Phase margin, auto-zero phase, fast mode | 52.772 deg | at least 45 | met on the schematic |
| ss, 1.98 V, -40 C, res and cap high | Phase margin of the common-mode loop, fast mode | 95.975 deg | at least 45 | met on the schematic |
| ss, 1.98 V, -40 C, res and cap high | Phase margin, amplification phase, slow mode | 98.553 deg | at least 55 | met on the schematic |
| ss, 1.98 V, -40 C, res and cap high | Phase margin, auto-zero phase, slow mode | 57.094 deg | at least 45 | met on the schematic |
| ss, 1.98 V, -40 C, res and cap high | Phase margin of the common-mode loop, slow mode | 92.049 deg | at least 45 | met on the schematic |
| ss, 1.98 V, -40 C, res and cap high | Least VDS - VDSAT of the first-stage devices, both modes | 114.49 mV | at least 50 | met on the schematic |
| sf, 1.8 V, 27 C | Fast-mode settling to 0.1%, 1 V differential output step, extracted core | 32.877 ns | at most 80 | met on the schematic |
| sf, 1.8 V, 27 C | Fast-mode settling to 0.01% |  ns | at most 80 | not measured (stretch) |
| sf, 1.8 V, 27 C | Slow-mode settling to 0.1%, 1 V differential output step, extracted core | 119.4 ns | at most 400 | met on the schematic |
| sf, 1.8 V, 27 C | Op-amp open-loop DC gain over a 1 V differential output range | 89.147 dB | at least 72 | met on the schematic |
| sf, 1.8 V, 27 C | Phase margin, amplification phase, fast mode | 83.469 deg | at least 55 | met on the schematic |
| sf, 1.8 V, 27 C | Phase margin, auto-zero phase, fast mode | 49.156 deg | at least 45 | met on the schematic |
| sf, 1.8 V, 27 C | Phase margin of the common-mode loop, fast mode | 95.345 deg | at least 45 | met on the schematic |
| sf, 1.8 V, 27 C | Phase margin, amplification phase, slow mode | 92.65 deg | at least 55 | met on the schematic |
| sf, 1.8 V, 27 C | Phase margin, auto-zero phase, slow mode | 58.416 deg | at least 45 | met on the schematic |
| sf, 1.8 V, 27 C | Phase margin of the common-mode loop, slow mode | 88.609 deg | at least 45 | met on the schematic |
| sf, 1.8 V, 27 C | Least VDS - VDSAT of the first-stage devices, both modes | 75.399 mV | at least 50 | met on the schematic |
| fs, 1.8 V, 27 C | Fast-mode settling to 0.1%, 1 V differential output step, extracted core | 32.572 ns | at most 80 | met on the schematic |
| fs, 1.8 V, 27 C | Fast-mode settling to 0.01% | 49.126 ns | at most 80 | met on the schematic (stretch) |
| fs, 1.8 V, 27 C | Slow-mode settling to 0.1%, 1 V differential output step, extracted core | 126.79 ns | at most 400 | met on the schematic |
| fs, 1.8 V, 27 C | Op-amp open-loop DC gain over a 1 V differential output range | 89.621 dB | at least 72 | met on the schematic |
| fs, 1.8 V, 27 C | Phase margin, amplification phase, fast mode | 82.485 deg | at least 55 | met on the schematic |
| fs, 1.8 V, 27 C | Phase margin, auto-zero phase, fast mode | 46.666 deg | at least 45 | met on the schematic |
| fs, 1.8 V, 27 C | Phase margin of the common-mode loop, fast mode | 93.609 deg | at least 45 | met on the schematic |
| fs, 1.8 V, 27 C | Phase margin, amplification phase, slow mode | 90.336 deg | at least 55 | met on the schematic |
| fs, 1.8 V, 27 C | Phase margin, auto-zero phase, slow mode | 58.332 deg | at least 45 | met on the schematic |
| fs, 1.8 V, 27 C | Phase margin of the common-mode loop, slow mode | 88.921 deg | at least 45 | met on the schematic |
| fs, 1.8 V, 27 C | Least VDS - VDSAT of the first-stage devices, both modes | 81.487 mV | at least 50 | met on the schematic |
| ss devices, res and cap low, 1.62 V, 85 C | Fast-mode settling to 0.1%, 1 V differential output step, extracted core | 34.625 ns | at most 80 | met on the schematic |
| ss devices, res and cap low, 1.62 V, 85 C | Fast-mode settling to 0.01% | 41.761 ns | at most 80 | met on the schematic (stretch) |
| ss devices, res and cap low, 1.62 V, 85 C | Slow-mode settling to 0.1%, 1 V differential output step, extracted core | 170.75 ns | at most 400 | met on the schematic |
| ss devices, res and cap low, 1.62 V, 85 C | Op-amp open-loop DC gain over a 1 V differential output range | 85.868 dB | at least 72 | met on the schematic |
| ss devices, res and cap low, 1.62 V, 85 C | Phase margin, amplification phase, fast mode | 79.268 deg | at least 55 | met on the schematic |
| ss devices, res and cap low, 1.62 V, 85 C | Phase margin, auto-zero phase, fast mode | 40.062 deg | at least 45 | missed on the schematic |
| ss devices, res and cap low, 1.62 V, 85 C | Phase margin of the common-mode loop, fast mode | 87.584 deg | at least 45 | met on the schematic |
| ss devices, res and cap low, 1.62 V, 85 C | Phase margin, amplification phase, slow mode | 84.225 deg | at least 55 | met on the schematic |
| ss devices, res and cap low, 1.62 V, 85 C | Phase margin, auto-zero phase, slow mode | 54.615 deg | at least 45 | met on the schematic |
| ss devices, res and cap low, 1.62 V, 85 C | Phase margin of the common-mode loop, slow mode | 83.072 deg | at least 45 | met on the schematic |
| ss devices, res and cap low, 1.62 V, 85 C | Least VDS - VDSAT of the first-stage devices, both modes | 24.041 mV | at least 50 | missed on the schematic |
| ff devices, res and cap high, 1.98 V, -40 C | Fast-mode settling to 0.1%, 1 V differential output step, extracted core | 34.397 ns | at most 80 | met on the schematic |
| ff devices, res and cap high, 1.98 V, -40 C | Fast-mode settling to 0.01% | 42.31 ns | at most 80 | met on the schematic (stretch) |
| ff devices, res and cap high, 1.98 V, -40 C | Slow-mode settling to 0.1%, 1 V differential output step, extracted core | 134.09 ns | at most 400 | met on the schematic |
| ff devices, res and cap high, 1.98 V, -40 C | Op-amp open-loop DC gain over a 1 V differential output range | 92.151 dB | at least 72 | met on the schematic |
| ff devices, res and cap high, 1.98 V, -40 C | Phase margin, amplification phase, fast mode |  deg | at least 55 | not measured |
| ff devices, res and cap high, 1.98 V, -40 C | Phase margin, auto-zero phase, fast mode | 53.92 deg | at least 45 | met on the schematic |
| ff devices, res and cap high, 1.98 V, -40 C | Phase margin of the common-mode loop, fast mode |  deg | at least 45 | not measured |
| ff devices, res and cap high, 1.98 V, -40 C | Phase margin, amplification phase, slow mode | 101.32 deg | at least 55 | met on the schematic |
| ff devices, res and cap high, 1.98 V, -40 C | Phase margin, auto-zero phase, slow mode | 54.429 deg | at least 45 | met on the schematic |
| ff devices, res and cap high, 1.98 V, -40 C | Phase margin of the common-mode loop, slow mode | 95.009 deg | at least 45 | met on the schematic |
| ff devices, res and cap high, 1.98 V, -40 C | Least VDS - VDSAT of the first-stage devices, both modes | 134.36 mV | at least 50 | met on the schematic |
