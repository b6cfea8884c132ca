import numpy as np

# KIT FIGURES
J = {"fast": 1e-6, "slow": 0.2e-6}       # A/um at L = 0.5 um
GM_ID_N = {"fast": 19.0, "slow": 25.0}    # 1/V, nfet at J
GM_ID_P = {"fast": 14.0, "slow": 22.0}    # 1/V, pfet at J
MIM_CA = 2e-15                            # F/um^2
MIM_DW = 0.15                             # um
IREF = 10e-6
UNIT_W = 5.0                              # um, every mirror device


def mim(w, l):
    return MIM_CA * (w + MIM_DW) * (l + MIM_DW)


def recovery(c_total, gm, step, tolerance=1e-3):
    tau = c_total / gm
    return tau, tau * np.log(step / tolerance)


# BRANCHES
# Units of W = 5 um at L = 0.5 um carry 5 uA fast and 1 uA slow from VBN.
units = {
    "reference diode": {"fast": 2, "slow": 10, "fixed_current": True},
    "VBP diode": {"fast": 2, "slow": 5},
    "VBPC long-L diode": {"fast": 1, "slow": 1},
    "IBNC cascoded diode": {"fast": 1, "slow": 1},
    "IBNC output": {"fast": 1, "slow": 1},
}
feed_width = 2.0                          # um, pfet feeding the NMOS cascode stack

print("BRANCH CURRENTS (uA)")
total = {}
for mode in ("fast", "slow"):
    total[mode] = 0.0
    for name, branch in units.items():
        if branch.get("fixed_current"):
            current = IREF
            width = branch[mode] * UNIT_W
            print(f"  {mode:4s} {name:22s} {current * 1e6:5.1f}  W = {width:4.0f} um, J = {current / width * 1e6:.2f} uA/um")
        else:
            current = branch[mode] * UNIT_W * J[mode]
            print(f"  {mode:4s} {name:22s} {current * 1e6:5.1f}")
        total[mode] += current
    feed = feed_width * J[mode]
    total[mode] += feed
    print(f"  {mode:4s} {'NMOS cascode stack':22s} {feed * 1e6:5.1f}  (about, from a 2 um pfet at VBP)")
    print(f"  {mode:4s} {'total with IREF':22s} {total[mode] * 1e6:5.1f}  limit {40 if mode == 'fast' else 20}")

# RESERVOIRS
side = 31.5
c_reservoir = mim(side, side)
c_gates = 1e-12
kick = 0.3
step = kick * c_gates / (c_gates + c_reservoir)
print(f"\nRESERVOIR  {side} um square MIM = {c_reservoir * 1e12:.2f} pF")
print(f"  1 pF of gates 0.3 V off moves the node by {step * 1e3:.0f} mV")

# RECOVERY
# VBPC is a strong-inversion diode, so its gm/Id is about 2 / Vov with Vov near 0.36 V.
print("\nRECOVERY TO 1 mV, hand estimate from the node's own diode (coupling through VBN adds to it)")
for mode, limit in (("fast", 40e-9), ("slow", 200e-9)):
    nodes = {
        "VBN": GM_ID_N[mode] * IREF,
        "VBP": GM_ID_P[mode] * units["VBP diode"][mode] * UNIT_W * J[mode],
        "VBPC": 2 / 0.36 * units["VBPC long-L diode"][mode] * UNIT_W * J[mode],
    }
    for name, gm in nodes.items():
        tau, t_rec = recovery(c_reservoir + c_gates, gm, step)
        print(f"  {mode:4s} {name:5s} gm = {gm * 1e6:5.0f} uS, tau = {tau * 1e9:5.1f} ns, t_rec = {t_rec * 1e9:5.0f} ns (target {limit * 1e9:.0f})")
    gm_needed = (c_reservoir + c_gates) * np.log(step / 1e-3) / limit
    print(f"  {mode:4s} meeting {limit * 1e9:.0f} ns needs gm = {gm_needed * 1e6:.0f} uS, "
          f"{gm_needed / GM_ID_N[mode] * 1e6:.0f} uA in an nfet diode or {gm_needed / GM_ID_P[mode] * 1e6:.0f} uA in a pfet diode")

# CASCODE LEVEL
# Fast mode, square law from the cascode's overdrive at J.
vov_cascode = 2 / GM_ID_P["fast"]
cascode_density = 5e-6 / (UNIT_W / 0.5)
long_length = 6.5
long_density = 2.5e-6 / (UNIT_W / long_length)
vov_long = vov_cascode * np.sqrt(long_density / cascode_density)
print(f"\nVBPC  long diode W = {UNIT_W} um, L = {long_length} um, 2.5 uA a unit in fast mode")
print(f"  overdrive {vov_long:.2f} V against {vov_cascode:.2f} V for the cascode, so VSD of the source device about {vov_long - vov_cascode:.2f} V")
print("  slow mode puts 1 uA in one unit, twice the density, because weak inversion shrinks the overdrive gap")

# IBNC COMPLIANCE
vsd_source = 0.22
vdsat_cascode = 2 / GM_ID_P["fast"]
print(f"\nIBNC  needs VSD {vsd_source:.2f} V + Vdsat {vdsat_cascode:.2f} V = {vsd_source + vdsat_cascode:.2f} V below VDD, allowed 0.40 V")
stack = {"tt": 0.65 + 0.77, "ss_cold": 0.71 + 0.84}
for corner, vdd in (("tt", 1.8), ("ss_cold", 1.62)):
    print(f"  {corner:7s} cascode-bias stack near {stack[corner]:.2f} V leaves {vdd - stack[corner]:.2f} V")
