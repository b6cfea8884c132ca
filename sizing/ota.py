#!/usr/bin/env python3
"""Hand sizing of goaz_ota and goaz_nested from gm/Id figures of the kit at L = 0.5 um."""

import math

# KIT FIGURES AT TT
# VGS, VSG and gm/Id read from DC sweeps of single nfet_01v8 and pfet_01v8 devices, W = 10 um, L = 0.5 um.
NMOS = {0.5: (0.62, 21.0), 1.0: (0.65, 19.1)}  # uA/um: (VGS, gm/Id)
PMOS = {1.0: (1.08, 12.8)}
VDD, VCM = 1.8, 0.9

# BUDGET
tail = 40e-6
second = 150e-6           # a side
nested_branch = 20e-6
density = 1.0e-6          # A/um for every biased device

# LOADS
cs = cf = 0.5e-12
c_in = 0.2e-12
beta = cf / (cs + cf + c_in)
c_load_amp = 1e-12 + cf * (1 - beta)
c_load_az = 1e-12 + cs + cf + c_in

# FIRST STAGE
gm1 = NMOS[0.5][1] * tail / 2
cc = 1e-12
fu = gm1 / (2 * math.pi * cc)
print(f"input pair: W = {tail / 2 / 0.5e-6:.0f} um at 0.5 uA/um, gm1 = {gm1 * 1e3:.2f} mS")
print(f"Cc = {cc * 1e12:.1f} pF gives f_u = {fu / 1e6:.0f} MHz without the nested path")
print(f"feedback factor beta = {beta:.2f}, loop crossover {beta * fu / 1e6:.0f} MHz in P2")

# SECOND STAGE
main = 0.8 * second
gm2 = NMOS[1.0][1] * main
for name, load in (("amplification", c_load_amp), ("auto-zero", c_load_az)):
    p2 = gm2 / (2 * math.pi * (load + 0.3e-12))
    crossing = fu * (beta if name == "amplification" else 1)
    margin = 90 - math.degrees(math.atan(crossing / p2))
    print(f"{name}: load {load * 1e12:.2f} pF, p2 = {p2 / 1e6:.0f} MHz, one-zero-free margin {margin:.0f} deg")
print(f"second-stage NMOS W = {main / density:.0f} um, CMFB sink W = {(second - main) / density:.0f} um,"
      f" PMOS W = {second / density:.0f} um")

# NULLING RESISTOR
for mode, scale in (("fast", 1.0), ("slow", 0.2)):
    rz = (1 + c_load_az / cc) / (gm2 * scale)
    print(f"Rz to cancel p2 in auto-zero, {mode} mode: {rz / 1e3:.1f} kohm")

# HEADROOM
x_level = NMOS[1.0][0]
tail_node = VCM - NMOS[0.5][0] - 0.04
print(f"first-stage output at the second-stage VGS, {x_level:.2f} V; tail node near {tail_node:.2f} V")
print(f"PMOS source gate at VDD - VSG = {VDD - PMOS[1.0][0]:.2f} V")

# NESTED BLOCK
print(f"four branches of {nested_branch * 1e6:.0f} uA, W = {nested_branch / density:.0f} um each,"
      f" gm {NMOS[1.0][1] * nested_branch * 1e3:.2f} mS per NMOS input")
