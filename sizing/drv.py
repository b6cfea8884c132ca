from tgate import C_GATE_N, C_GATE_P, VDD, gate_load

# KIT DATA
# A W = 1 um nfet inverter into 100 fF falls 10 to 90% in 376 ps at tt with a 100 ps input
# edge, and the pfet gives 183 uA/um against 476 uA/um for the nfet at full drive.
EDGE_PER_LOAD = 3.76        # ps um / fF
PFET_RATIO = 3.0
W_MIN = 0.42

# TARGETS
EDGE = 160.0                # ps, leaves room for self-load under 300 ps
WIRE = 30.0                 # fF on each output
SAMPLE_FAST, SAMPLE_SLOW = 200e-9, 1e-6

# Driver width, gates, drains and crossover, as a charge per um of width per sample, read
# back from drv_edges at tt.
C_INTERNAL = 1.9            # fF/um

# LOADS
# phase: switches on it, restore devices (count, W) on true and complement
LOADS = {
    "P1": ([("goaz_tg_in", 4), ("goaz_tg_sm", 8)], 0),
    "P1E": ([("goaz_tg_az", 2)], 0),
    "P2": ([("goaz_tg_cm", 2), ("goaz_tg_fb", 2), ("goaz_tg_sm", 8)], 0),
    "PR": ([], 16),
    "PRE": ([("goaz_tg_sm", 12)], 0),
    "MODE": ([("goaz_tg_sm", 8)], 0),
}
W_RESTORE = 2.0
STATIC = ("PRE", "MODE")

# CHOSEN SIZES
# phase: (nfet, pfet) of input inverter, complement buffer, pass gate, true and complement output.
# Buffers, pass gates and the pfets of P1ET and P2T were trimmed in drv_edges for crossing skew.
SIZES = {
    "P1": ((0.42, 1.7), (0.7, 2.5), (0.5, 1.5), (1.7, 5.1), (2.4, 7.2)),
    "P1E": ((0.85, 3.4), (0.42, 1.8), (0.6, 1.5), (3.4, 11.0), (2.5, 7.5)),
    "P2": ((0.85, 3.4), (0.6, 2.4), (0.55, 1.5), (3.35, 10.0), (3.6, 10.8)),
    "PR": ((0.42, 1.7), (0.42, 1.8), (0.5, 1.5), (1.4, 4.2), (1.2, 3.6)),
    "PRE": ((0.42, 1.7), (0.42, 1.8), (0.5, 1.5), (1.0, 3.0), (1.15, 3.45)),
    "MODE": ((0.42, 1.7), (0.42, 1.8), (0.5, 1.5), (0.9, 2.7), (1.0, 3.0)),
}


def output_loads(phase):
    switches, restore = LOADS[phase]
    c_true = WIRE + restore * W_RESTORE * C_GATE_N
    c_comp = WIRE + restore * W_RESTORE * C_GATE_P
    for name, count in switches:
        c_en, c_enb = gate_load(name)
        c_true += count * c_en
        c_comp += count * c_enb
    return c_true, c_comp


print(f"{'phase':5s} {'C true':>7s} {'C comp':>7s} {'est n T/C':>10s} {'chosen T':>10s} {'chosen C':>10s} "
      f"{'edge T/C ps':>12s} {'est input n':>11s} {'est pass n':>10s} {'width':>6s}")

charge_fast = charge_bench = 0.0
for phase, (inverter, buffer, passgate, true, comp) in SIZES.items():
    c_true, c_comp = output_loads(phase)
    estimate_true = EDGE_PER_LOAD * c_true / EDGE
    estimate_comp = EDGE_PER_LOAD * c_comp / EDGE
    edge_true = EDGE_PER_LOAD * c_true / true[0]
    edge_comp = EDGE_PER_LOAD * c_comp / comp[0]

    # input inverter and pass gate follow the true output stage
    estimate_input = max(W_MIN, true[0] / 4)
    estimate_pass = max(0.5, true[0] / 6)

    width = sum(n + p for n, p in (inverter, buffer, passgate, true, comp))
    charge = (c_true + c_comp + C_INTERNAL * width) * 1e-15 * VDD
    if phase not in STATIC:
        charge_fast += charge
    charge_bench += charge if phase not in STATIC else charge / 2

    print(f"{phase:5s} {c_true:6.0f}f {c_comp:6.0f}f {estimate_true:4.2f}/{estimate_comp:<5.2f} "
          f"{true[0]:4.2f}/{true[1]:<5.2f} {comp[0]:4.2f}/{comp[1]:<5.2f} {edge_true:5.0f}/{edge_comp:<6.0f} "
          f"{estimate_input:11.2f} {estimate_pass:10.2f} {width:6.1f}")

# SUPPLY CURRENT
# Every clock output charges its load once a sample. PRE and MODE switch once in the two
# samples of drv_edges, and not at all in operation.
print(f"\nfast mode: {charge_fast / SAMPLE_FAST * 1e6:.1f} uA, slow mode: {charge_fast / SAMPLE_SLOW * 1e6:.1f} uA, "
      f"drv_edges pattern: {charge_bench / SAMPLE_FAST * 1e6:.1f} uA")
print(f"budget with the phase generator: 65 uA fast, 20 uA slow")
