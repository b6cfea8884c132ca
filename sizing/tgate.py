import numpy as np

# KIT DATA
# On-conductance per um of width in uS, L = 0.15 um, tt, 27 C, gates at 1.8 V and 0 V,
# 10 mV across, read from DC sweeps of single devices of W = 10 um and W = 2 um.
SIGNAL = np.round(np.arange(0.20, 1.601, 0.05), 2)
G_N_WIDE = np.array([1149.3, 1100.9, 1049.0, 993.4, 933.8, 870.1, 802.1, 729.5, 652.2, 570.1,
                     483.4, 392.6, 299.5, 208.2, 126.6, 64.9, 27.9, 10.1, 3.1, 0.8,
                     0.2, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])
G_P_WIDE = np.array([0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.1, 0.2,
                     0.4, 0.9, 2.2, 5.0, 10.7, 20.7, 35.4, 53.3, 73.1, 93.6,
                     114.1, 134.2, 153.8, 172.7, 190.9, 208.4, 225.1, 241.0, 256.2])
G_N_NARROW = np.array([1086.7, 1034.3, 979.3, 921.5, 860.7, 796.7, 729.3, 658.4, 583.7, 505.1,
                       422.7, 337.1, 250.3, 167.2, 95.7, 44.9, 17.0, 5.2, 1.4, 0.3,
                       0.1, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])
G_P_NARROW = np.array([0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.1, 0.3,
                       0.6, 1.4, 3.2, 7.0, 14.0, 25.2, 39.9, 57.1, 75.3, 93.9,
                       112.4, 130.6, 148.3, 165.4, 181.9, 197.8, 213.0, 227.5, 241.4])

# At 0.9 V, ss, 85 C, 1.62 V drive, the pfet carries about three times the nfet per um.
G_N_SS_HOT, G_P_SS_HOT = 7.2, 22.5

# Effective gate capacitance over a full 0 to 1.8 V swing, channel at 0.9 V, fF/um.
C_GATE_N, C_GATE_P = 0.86, 0.62
VDD = 1.8
C_TOP_PLATE = 2.2e-12

# SWITCHES
# name: signal range (V), target (ohm), chosen nfet and pfet width (um), dummies, narrow table
# The W = 2 um table still reads about 10% high for the 1.3 um nfet of goaz_tg_sm.
SWITCHES = {
    "goaz_tg_in": ((0.65, 1.15), 1000.0, 9.5, 24.0, False, False),
    "goaz_tg_az": ((0.85, 0.95), 250.0, 60.0, 20.0, True, False),
    "goaz_tg_cm": ((0.90, 0.90), 300.0, 28.0, 9.0, False, False),
    "goaz_tg_fb": ((0.40, 1.40), 300.0, 32.0, 80.0, False, False),
    "goaz_tg_sm": ((0.20, 1.50), 10e3, 1.3, 2.6, False, True),
}


def least_gate(g_n, g_p, g_min):
    """Least gate capacitance with Wn g_n + Wp g_p >= g_min at every point, over the vertices."""
    candidates = []
    if np.min(g_n) > 0:
        candidates.append(np.array([g_min / np.min(g_n), 0.0]))
    if np.min(g_p) > 0:
        candidates.append(np.array([0.0, g_min / np.min(g_p)]))
    for i in range(len(g_n)):
        for j in range(i + 1, len(g_n)):
            matrix = np.array([[g_n[i], g_p[i]], [g_n[j], g_p[j]]])
            if abs(np.linalg.det(matrix)) > 1e-15:
                candidates.append(np.linalg.solve(matrix, [g_min, g_min]))

    best = None
    for point in candidates:
        feasible = min(point) >= 0 and np.all(point[0] * g_n + point[1] * g_p >= g_min * (1 - 1e-9))
        cost = C_GATE_N * point[0] + C_GATE_P * point[1]
        if feasible and (best is None or cost < C_GATE_N * best[0] + C_GATE_P * best[1]):
            best = point
    return best


def gate_load(name):
    """Gate capacitance in fF on EN and on ENB of one switch, dummies on the opposite phase."""
    w_n, w_p, dummies = SWITCHES[name][2], SWITCHES[name][3], SWITCHES[name][4]
    c_en = w_n * C_GATE_N + (w_p / 2 * C_GATE_P if dummies else 0.0)
    c_enb = w_p * C_GATE_P + (w_n / 2 * C_GATE_N if dummies else 0.0)
    return c_en, c_enb


if __name__ == "__main__":
    print(f"{'switch':12s} {'range V':>11s} {'target':>8s} {'least Wn/Wp':>13s} "
          f"{'chosen Wn/Wp':>13s} {'worst R':>8s} {'at V':>5s} {'margin':>7s} {'C on EN':>8s} {'C on ENB':>8s}")

    for name, (span, target, w_n, w_p, dummies, narrow) in SWITCHES.items():
        inside = (SIGNAL >= span[0] - 1e-9) & (SIGNAL <= span[1] + 1e-9)
        g_n = (G_N_NARROW if narrow else G_N_WIDE)[inside] * 1e-6
        g_p = (G_P_NARROW if narrow else G_P_WIDE)[inside] * 1e-6

        # mid-rail gates: pfet at a third of the nfet, the nfet sized for the rest
        if span[1] <= 0.95:
            ratio = G_N_SS_HOT / G_P_SS_HOT
            least_n = 1.0 / (target * np.min(g_n + ratio * g_p))
            least = (least_n, ratio * least_n)
        else:
            least = least_gate(g_n, g_p, 1.0 / target)

        resistance = 1.0 / (w_n * g_n + w_p * g_p)
        worst = np.argmax(resistance)
        c_en, c_enb = gate_load(name)

        print(f"{name:12s} {span[0]:5.2f}-{span[1]:4.2f} {target:8.0f} {least[0]:6.1f}/{least[1]:<6.1f} "
              f"{w_n:6.1f}/{w_p:<6.1f} {resistance[worst]:8.0f} {SIGNAL[inside][worst]:5.2f} "
              f"{target / resistance[worst] - 1:7.0%} {c_en:6.1f}fF {c_enb:6.1f}fF")

    # CHARGE INJECTION
    # Without dummies each device sends about half its gate charge into the top plate, and
    # the halves of nfet and pfet have opposite signs.
    w_n, w_p = SWITCHES["goaz_tg_az"][2:4]
    charge = 0.5 * VDD * (w_n * C_GATE_N - w_p * C_GATE_P) * 1e-15
    print(f"\ngoaz_tg_az pedestal without dummies: {charge * 1e15:.0f} fC, "
          f"{charge / C_TOP_PLATE * 1e3:.1f} mV on {C_TOP_PLATE * 1e12:.1f} pF")
    print(f"dummies: nfet {w_n / 2:.0f} um on ENB, pfet {w_p / 2:.0f} um on EN")
