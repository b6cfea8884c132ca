from tgate import C_GATE_N, C_GATE_P, SWITCHES

# KIT DATA
# A W = 1 um nfet inverter into 100 fF falls 10 to 90% in 376 ps at tt with a 100 ps input edge, and the
# pfet gives 183 uA/um against 476 uA/um for the nfet at full drive.
EDGE_PER_LOAD = 3.76        # ps um / fF
VDD = 1.8

# TARGETS
EDGE = 160.0                # ps
WIRE = 30.0                 # fF on each output
SAMPLE_FAST, SAMPLE_SLOW = 200e-9, 1e-6

# Driver width, gates, drains and crossover, as a charge per um of width per sample.
C_INTERNAL = 1.9            # fF/um

# LOADS
# output: (gate width on it in um as (nfet, pfet)), from the stage's switches, boosters and bootstraps
# Booster inputs: EN takes 2.4 um, ENB 8.8 um and BST 3.4 um of gates. A bootstrap takes 2 um on EN
# and 2 um on BST.
IN_N, IN_P = SWITCHES["goaz_tg_in"][3:5]
AZ_P = SWITCHES["goaz_tg_az"][4]
CM_P = SWITCHES["goaz_tg_cm"][4]
FB_N, FB_P = 4.0, SWITCHES["goaz_tg_fb"][4]
SM_N, SM_P = SWITCHES["goaz_tg_sm"][3:5]
LOADS = {
    "P1T": (6 * SM_N + 2.4, 0.0),
    "P1C": (8.8, 4 * IN_P + 6 * SM_P),
    "P1ET": (2 * 2.0 + 2 * 2.0, 2 * AZ_P / 2),
    "P1EC": (2 * 4.0, 2 * AZ_P + 2 * SM_P),
    "P2T": (2.4 + 2 * 2.0 + 2 * FB_N, 0.0),
    "P2C": (8.8, 2 * CM_P + 2 * FB_P + 8 * SM_P),
    "P1BT": (2 * 3.4 / 2 + 2 * 2.0, 0.0),
    "P2BT": (3.4 / 2 + 2 * 2.0, 0.0),
    "PRT": (16 * 2.0, 0.0),
    "PRC": (0.0, 0.0),
    "PRET": (12 * 6.0, 0.0),
    "PREC": (0.0, 12 * 2.0),
    "MODET": (40.0, 0.0),
    "MODEC": (0.0, 40.0),
}
STATIC = ("PRET", "PREC", "MODET", "MODEC")

# CHOSEN SIZES
# output: (nfet, pfet) of its last stage. The stages ahead of the outputs were trimmed in drv_edges
# for crossing skew.
SIZES = {
    "P1T": (2.4, 7.2), "P1C": (5.5, 16.5), "P1ET": (1.1, 3.3), "P1EC": (1.5, 4.5),
    "P2T": (1.4, 4.2), "P2C": (2.8, 8.4), "P1BT": (0.85, 2.6), "P2BT": (1.1, 3.3),
    "PRT": (1.4, 4.2), "PRC": (0.6, 1.8), "PRET": (1.5, 4.5), "PREC": (0.7, 2.1),
    "MODET": (1.2, 3.6), "MODEC": (1.2, 3.6),
}
FRONT = 0.6                 # width of the stages ahead of an output, as a share of the output's width


def load(output):
    n, p = LOADS[output]
    return WIRE + n * C_GATE_N + p * C_GATE_P


print(f"{'output':6s} {'load fF':>8s} {'nfet for 160 ps':>16s} {'chosen n/p':>11s} {'edge ps':>8s}")

charge = 0.0
for output, (n, p) in SIZES.items():
    c_load = load(output)
    edge = EDGE_PER_LOAD * c_load / n
    if output not in STATIC:
        charge += (c_load + C_INTERNAL * (1 + FRONT) * (n + p)) * 1e-15 * VDD
    print(f"{output:6s} {c_load:8.0f} {EDGE_PER_LOAD * c_load / EDGE:16.2f} {n:5.2f}/{p:<5.2f} {edge:8.0f}")

# SUPPLY CURRENT
# Every clocked output charges its load once a sample. PRE and MODE do not switch in operation.
print(f"\ndrivers, estimate at tt: {charge / SAMPLE_FAST * 1e6:.1f} uA fast, {charge / SAMPLE_SLOW * 1e6:.1f} uA slow")
print("budget of the drivers with the phase generator: 65 uA fast, 20 uA slow")
