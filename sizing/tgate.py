import numpy as np

# KIT DATA
# Channel conductance per um of width in uS, L = 0.15 um, 10 mV across, both terminals at the level,
# read from DC sweeps of single devices of W = 10 um with signoff sim at ss_cold and ss_hot (a scratch
# deck, not kept). The nfet gate sits at VDD plus a lift, the pfet gate at 0 V, and the bootstrapped
# nfet gate at 0.87 (VDD + level), the k that tgate_ron reads on the auto-zero gate at ss_cold.
LEVEL = np.round(np.arange(0.20, 1.601, 0.05), 2)
LIFTS = np.array([0.0, 0.32, 0.36, 0.40, 0.44, 0.48, 0.52])
SS_COLD = {
    "nfet": np.array([
        [1065.5, 986.4, 902.6, 813.7, 719.5, 619.8, 514.4, 404.1, 291.0, 182.0, 91.8, 35.6, 10.8, 2.6, 0.5,
         0.1, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0],
        [1393.5, 1340.3, 1283.9, 1224.0, 1160.3, 1092.5, 1020.5, 943.8, 862.2, 775.4, 683.2, 585.2, 481.6,
         373.2, 262.8, 158.6, 76.3, 28.4, 8.4, 1.9, 0.3, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0],
        [1424.7, 1374.2, 1320.6, 1263.7, 1203.1, 1138.8, 1070.2, 997.3, 919.7, 837.1, 749.2, 655.8, 556.6,
         451.9, 342.8, 233.2, 133.3, 59.9, 20.9, 5.8, 1.3, 0.2, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0],
        [1453.9, 1406.0, 1355.1, 1301.1, 1243.6, 1182.4, 1117.3, 1048.0, 974.2, 895.6, 812.0, 723.0, 628.3,
         527.9, 422.2, 312.6, 204.5, 110.3, 46.2, 15.2, 4.0, 0.8, 0.1, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0],
        [1481.4, 1435.9, 1387.6, 1336.3, 1281.7, 1223.7, 1161.8, 1096.0, 1025.9, 951.2, 871.6, 786.9, 696.7,
         600.8, 499.2, 392.5, 282.9, 177.2, 89.7, 35.2, 10.9, 2.7, 0.5, 0.1, 0.0, 0.0, 0.0, 0.0, 0.0],
        [1507.2, 1464.0, 1418.2, 1369.5, 1317.7, 1262.6, 1203.9, 1141.4, 1074.8, 1003.8, 928.1, 847.5, 761.7,
         670.3, 573.2, 470.5, 362.9, 253.6, 151.3, 71.7, 26.4, 7.8, 1.8, 0.3, 0.0, 0.0, 0.0, 0.0, 0.0],
        [1531.2, 1490.3, 1446.8, 1400.7, 1351.5, 1299.3, 1243.6, 1184.2, 1121.0, 1053.6, 981.7, 905.1, 823.5,
         736.5, 643.9, 545.6, 441.7, 333.5, 225.1, 127.3, 56.4, 19.5, 5.4, 1.2, 0.2, 0.0, 0.0, 0.0, 0.0]]),
    "pfet": np.array([0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.1, 0.4, 1.2, 3.6, 9.9,
                      22.8, 42.2, 65.2, 89.4, 113.4, 136.7, 159.2, 180.6, 201.2, 220.7, 239.3]),
    "boot": np.array([1017.8, 995.8, 974.1, 952.7, 931.6, 910.7, 890.1, 869.7, 849.4, 829.4, 809.5, 789.8,
                      770.2, 750.8, 731.4, 712.2, 693.0, 674.0, 655.0, 636.0, 617.2, 598.4, 579.6, 560.9,
                      542.2, 523.6, 505.0, 486.5, 467.9]),
}
SS_HOT = {
    "nfet": np.array([
        [759.5, 709.8, 657.6, 602.8, 545.3, 484.9, 421.6, 355.6, 287.2, 218.0, 151.2, 92.3, 47.6, 20.3, 7.2,
         2.2, 0.6, 0.1, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0],
        [970.7, 935.5, 898.5, 859.4, 818.3, 775.0, 729.3, 681.1, 630.4, 576.8, 520.5, 461.2, 398.9, 333.8,
         266.6, 199.1, 134.9, 79.8, 39.8, 16.5, 5.7, 1.7, 0.5, 0.1, 0.0, 0.0, 0.0, 0.0, 0.0],
        [991.5, 957.9, 922.5, 885.2, 845.9, 804.4, 760.7, 714.5, 665.9, 614.6, 560.5, 503.5, 443.6, 380.7,
         315.1, 247.7, 180.8, 118.5, 67.2, 31.9, 12.6, 4.2, 1.2, 0.3, 0.1, 0.0, 0.0, 0.0, 0.0],
        [1011.2, 979.1, 945.3, 909.6, 872.1, 832.4, 790.6, 746.4, 699.9, 650.7, 598.9, 544.2, 486.6, 426.0,
         362.5, 296.4, 229.0, 163.0, 103.2, 55.9, 25.3, 9.5, 3.0, 0.8, 0.2, 0.1, 0.0, 0.0, 0.0],
        [1029.9, 999.2, 966.9, 932.9, 897.0, 859.1, 819.1, 776.9, 732.3, 685.2, 635.6, 583.2, 527.9, 469.6,
         408.4, 344.3, 277.8, 210.6, 145.8, 88.9, 46.0, 19.8, 7.1, 2.2, 0.6, 0.2, 0.0, 0.0, 0.0],
        [1047.5, 1018.2, 987.4, 954.9, 920.6, 884.4, 846.2, 805.9, 763.3, 718.2, 670.7, 620.5, 567.5, 511.6,
         452.7, 390.8, 326.1, 259.4, 192.5, 129.3, 75.7, 37.3, 15.3, 5.3, 1.6, 0.4, 0.1, 0.0, 0.0],
        [1064.0, 1036.1, 1006.8, 975.8, 943.1, 908.5, 872.0, 833.5, 792.8, 749.7, 704.2, 656.1, 605.4, 551.8,
         495.2, 435.7, 373.1, 307.9, 241.0, 174.8, 113.7, 63.8, 30.0, 11.7, 3.9, 1.1, 0.3, 0.1, 0.0]]),
    "pfet": np.array([0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.1, 0.2, 0.4, 0.8, 1.6, 3.4, 6.9, 13.0, 22.5, 35.3, 50.5,
                      67.1, 84.3, 101.7, 118.9, 135.8, 152.2, 168.2, 183.7, 198.7, 213.1, 227.0, 240.4]),
    "boot": np.array([729.8, 715.6, 701.7, 688.0, 674.6, 661.3, 648.2, 635.3, 622.5, 609.9, 597.4, 585.0,
                      572.7, 560.5, 548.4, 536.3, 524.4, 512.5, 500.6, 488.8, 477.1, 465.3, 453.7, 442.0,
                      430.4, 418.8, 407.2, 395.6, 384.1]),
}

# Gate capacitance per um, L = 0.15 um, from an AC run of the switches at 0.9 V at ss_cold (a scratch
# deck, not kept): an nfet on a lifted line and a pfet gate at 0 V.
C_GATE_N, C_GATE_P = 1.44, 0.71

# MIM capacitance at the high corner, fF/um2, and its edge growth in um.
MIM_AREA, MIM_GROW = 2.23, 0.245
VDD, VCM = 1.62, 0.9

# SHARED LINES
# Each booster lifts its line by the share of VCM that its capacitor couples onto the line. The lifts
# that tgate_ron reads at ss_cold are 0.367 V on P1 and 0.372 V on P2.
BOOST_SIDE = 5.6
WIRE = 30.0
LINES = {
    "P1": [("goaz_tg_in", 4)],
    "P2": [("goaz_tg_cm", 2), ("goaz_tg_sm", 8)],
}
LOWEST = {"P1": 0.40, "P2": 0.50}      # lowest terminal level while the line is lifted, V

# SWITCHES
# name: signal range (V), target (ohm), drive, chosen nfet and pfet width (um)
# A line drive is lifted by the line's share of VCM, boot is the bootstrapped gate, plain is VDD.
SWITCHES = {
    "goaz_tg_in": ((0.65, 1.15), 1000.0, "P1", 14.0, 36.0),
    "goaz_tg_az": ((0.85, 0.95), 300.0, "boot", 6.0, 2.0),
    "goaz_tg_cm": ((0.90, 0.90), 300.0, "P2", 9.0, 3.0),
    "goaz_tg_fb": ((0.40, 1.40), 300.0, "boot", 5.0, 10.0),
    "goaz_tg_sm": ((0.50, 1.20), 10e3, "P2", 4.0, 3.0),
    "goaz_tg_sm plain": ((0.50, 0.75), 10e3, "plain", 4.0, 3.0),
}


def line_capacitance(line):
    return WIRE + sum(count * SWITCHES[name][3] * C_GATE_N for name, count in LINES[line])


def line_lift(line):
    boost = MIM_AREA * (BOOST_SIDE + MIM_GROW) ** 2
    return VCM * boost / (boost + line_capacitance(line))


def nfet_table(kit, drive, lift):
    if drive == "boot":
        return kit["boot"]
    if drive == "plain":
        return kit["nfet"][0]
    rows = np.log(kit["nfet"] + 1e-3)
    return np.exp([np.interp(lift, LIFTS, rows[:, i]) for i in range(len(LEVEL))]) - 1e-3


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


def worst_resistance(kit, name):
    span, _, drive, w_n, w_p = SWITCHES[name]
    lift = line_lift(drive) if drive in LINES else 0.0
    inside = (LEVEL >= span[0] - 1e-9) & (LEVEL <= span[1] + 1e-9)
    g_n = nfet_table(kit, drive, lift)[inside] * 1e-6
    g_p = kit["pfet"][inside] * 1e-6
    resistance = 1.0 / (w_n * g_n + w_p * g_p)
    return resistance, g_n, g_p, LEVEL[inside]


if __name__ == "__main__":
    print("shared lines at ss_cold, high MIM")
    for line in LINES:
        lift = line_lift(line)
        print(f"  {line}: load {line_capacitance(line):5.1f} fF, lift {lift:.3f} V, "
              f"margin to the lowest terminal {LOWEST[line] - lift:+.3f} V")

    print(f"\n{'switch':17s} {'range V':>10s} {'target':>7s} {'drive':>6s} {'least Wn/Wp':>12s} "
          f"{'chosen Wn/Wp':>13s} {'worst R ss_cold':>16s} {'ss_hot':>8s}")
    for name, (span, target, drive, w_n, w_p) in SWITCHES.items():
        resistance, g_n, g_p, levels = worst_resistance(SS_COLD, name)
        least = least_gate(g_n, g_p, 1.0 / target)
        worst = np.argmax(resistance)
        hot, *_ = worst_resistance(SS_HOT, name)
        least_text = f"{least[0]:5.1f}/{least[1]:<5.1f}" if least is not None else "none"
        print(f"{name:17s} {span[0]:4.2f}-{span[1]:4.2f} {target:7.0f} {drive:>6s} {least_text:>12s} "
              f"{w_n:6.1f}/{w_p:<6.1f} {resistance[worst]:9.0f} at {levels[worst]:4.2f} {np.max(hot):8.0f}")
