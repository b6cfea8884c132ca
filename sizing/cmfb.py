import numpy as np

# KIT FIGURES
MIM = {"low": (1.78e-15, 0.055), "nominal": (2.0e-15, 0.15), "high": (2.23e-15, 0.245)}   # F/um^2, um
COX = 8.4e-15          # F/um^2, nfet_01v8
C_OVERLAP = 0.25e-15   # F/um a side, estimate
C_SWITCH = 2e-15       # F, junctions of a goaz_tg_sm side, estimate


def mim(side, corner="nominal"):
    area_cap, dw = MIM[corner]
    return area_cap * (side + dw) ** 2


def gate(width, length=0.5):
    return width * (2 / 3 * length * COX + 2 * C_OVERLAP)


# UNIT
# Largest square unit that stays inside 50 fF at the high corner, so that one unit can sense X.
side = 4.4
for corner in MIM:
    print(f"unit {side} um square, {corner:7s} {mim(side, corner) * 1e15:5.1f} fF")
side_max = np.sqrt(50e-15 / MIM["high"][0]) - MIM["high"][1]
print(f"  50 fF at the high corner allows {side_max:.2f} um")

# OUTPUT LOOP
unit = mim(side)
sense_out = 4 * unit
refresh_out = 2 * unit
load_out = 2 * gate(30) + 4 * C_SWITCH
k_out = 2 * sense_out / (2 * sense_out + load_out)
print(f"\nOUTPUT LOOP  sense {sense_out * 1e15:.0f} fF a side (high corner {4 * mim(side, 'high') * 1e15:.0f}, limit 200)")
print(f"  CMO load: two 30 um sink gates and switches, {load_out * 1e15:.0f} fF")
print(f"  k_out = 2 Cs / (2 Cs + C_load) = {k_out:.2f} in P2, limit 0.5")
for corner in ("low", "high"):
    cs = 4 * mim(side, corner)
    print(f"  {corner:4s} capacitors: k_out = {2 * cs / (2 * cs + load_out):.2f}")

# FIRST-STAGE LOOP
sense_x = unit
refresh_x = unit
load_x = gate(20) + 2 * C_SWITCH
k_x = 2 * sense_x / (2 * sense_x + load_x)
print(f"\nFIRST-STAGE LOOP  sense {sense_x * 1e15:.0f} fF a side, CMT load {load_x * 1e15:.0f} fF, k_x = {k_x:.2f}")

# CONVERGENCE
# Each P1 shares the refresh capacitors with the CMO node, which removes this fraction of an error.
for name, sense, refresh, load in (("output", sense_out, refresh_out, load_out), ("first-stage", sense_x, refresh_x, load_x)):
    fraction = 2 * refresh / (2 * sense + 2 * refresh + load)
    samples = np.log(20e-3 / 1e-3) / -np.log(1 - fraction)
    print(f"  {name:11s} loop removes {fraction:.2f} of the error a sample, 20 mV to 1 mV in {samples:.0f} samples")

# CHARGE INJECTION
# The CMO-side switches opening at the end of P1 leave about half the nfet channel charge on CMO.
vgs_switch = 1.8 - 0.65 - 0.5
charge = 0.5 * COX * 1.0 * 0.15 * vgs_switch
for name, refresh, total in (("CMO", refresh_out, 2 * sense_out + load_out), ("CMT", refresh_x, 2 * sense_x + load_x)):
    fraction = 2 * refresh / (total + 2 * refresh)
    offset = 2 * charge / (total + 2 * refresh) / fraction
    print(f"  {name}: {charge * 1e15:.2f} fC a switch, steady offset up to {offset * 1e3:.1f} mV with the nfet alone")
