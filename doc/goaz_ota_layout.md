# Layout of goaz_ota

The op-amp core and its nested block are drawn flat in one cell by layout/goaz_ota.py, a klayout.db script. The script holds a device table, a placement plan and the drawing code. `make layout` writes build/gds/goaz_ota.gds, and `make layout-png` renders doc/goaz_ota_layout.png from it.

## Floor plan

Seven transistor and resistor rows sit between two arrays of 5 um x 5 um cap_mim_m3_1 units. The L side of the core is drawn on the left and the R side on the right, mirrored about the middle. Branch B of the nested block sits on the left because its coupling capacitors drive the L-side gates, and branch A sits on the right.

| Place | Contents |
|---|---|
| Top array | CAL and CAR next to the rows, 15 Miller units a side beyond them, the two VBNC decoupling units in the middle |
| Row 7, PMOS | second-stage PMOS, four strips of 2 um fingers |
| Row 6 | nulling resistors RZL, RSL, RSR, RZR |
| Row 5 | RD and the cascode replica MCR |
| Row 4, NMOS | second-stage sinks, SW2, the GP2L and GP2R switches, and SNL and SNR at the ends with ten 4 um fingers each |
| Row 3, NMOS | tail halves, cascodes, input pair with XML1 and XML2 and the follower XMF |
| Row 2, PMOS | first-stage sources and cascodes, nested PMOS, SWP, SPL, SPR, the pull-ups |
| Row 1, NMOS | nested NMOS, SWN, the twelve restore switches as single 4 um fingers, the GP1L and GP1R switches beside RGP1L and RGP1R, the slow-mode tail holds SGTA and SGTB as single 2 um fingers beside RGTA and RGTB |
| Bottom array | nested coupling and level-shift capacitors, one device a column |

The matched groups are drawn as follows:

- The input pair shares one 7 um diffusion with XML1 on its left end and XML2 on its right end, all on TAIL, with dummies outside. The pair itself is XM1 x2, XM2 x4, XM1 x2.
- The four-fifths PMOS sources are two strips, XMS1F x2 XMS2F x2 on the left and XMS2F x2 XMS1F x2 on the right, with dummies on VDD. XMS1 and XMS2 have one finger each, so they cannot share a centroid. They sit next to each other in a strip between the two, with dummies on PC1A and PC2A.
- The Miller units of each side form one plate pair. The coupling capacitors that share a top plate (K1L and KCL, K1R and KCR) sit in neighbouring columns.

Pins drop onto met2 tracks along their row, and met3 trunks join a net's tracks across the rows. A net and its mirror net take x and -x for their trunks and share a track level, or take neighbouring levels where their tracks overlap.

The gates restored only through PR float at DC, so any coupling onto them from X1, X2, OUTP or OUTN changes the op-amp's gain (see the design notes). Their tracks keep at least one level away from the tracks of those four nets, and their trunks keep 3.2 um away. The GP1L and GP1R switches sit in row 1 so that GP1LF and GP1RF never leave the space between rows 1 and 2.

## Results

The figures are those of the drawing committed with this version of the note.

| Check | Command | Result |
|---|---|---|
| DRC, Magic and KLayout (one thread) | `signoff run signoff/goaz_ota.toml --only drc,lvs,pex` | no errors |
| LVS | same run | match |
| Area | same run | 6778 um2 (78.0 um x 86.9 um) |
| Wiring, all nets | same run | 967 fF |

The wiring capacitance of a net below is the sum of every extracted wiring capacitor on it, to VSS and to other nets, from `signoff extract signoff/goaz_ota.toml goaz_ota`.

| L net | fF | R net | fF | R over L |
|---|---|---|---|---|
| X1 | 44.5 | X2 | 45.8 | +2.8% |
| OUTP | 81.1 | OUTN | 81.3 | +0.3% |
| INP | 22.2 | INN | 22.8 | +2.5% |
| D1 | 21.1 | D2 | 20.4 | -3.3% |
| GP2L | 41.4 | GP2R | 41.1 | -0.7% |
| GP1L | 22.6 | GP1R | 23.5 | +3.9% |
| GPCL | 22.7 | GPCR | 22.6 | -0.5% |
| PC1A | 7.7 | PC2A | 7.7 | +0.2% |
| PC1B | 8.0 | PC2B | 7.8 | -3.2% |
| ZL1 | 16.1 | ZR1 | 16.5 | +2.3% |
| ZL2 | 67.6 | ZR2 | 68.4 | +1.2% |
| GNB | 14.5 | GNA | 14.4 | -0.1% |
| GPB | 10.8 | GPA | 10.9 | +1.0% |
| GTB | 17.6 | GTA | 17.5 | -0.4% |

TAIL carries 54.5 fF. PC1B and PC2B differ because the common-centroid sources cross their wires, and D1 and D2 differ for the same reason in the pair. ZL1 and ZL2 share the eleven source and drain columns of SNL, and ZR1 and ZR2 those of SNR.

The extracted netlist is flat. The inner nets labelled in the top cell keep their names in lower case (tail, d1, d2, pc1a, pc1b, pc2a, pc2b, gp1l, gp1r, gpcl, gpcr, gp2l, gp2r, gta, gtb, gna, gnb, gpa, gpb), and the nets inside goaz_nested become xnest_dpa and so on. Every finger is a device of its own at w/nf, and the shorted dummies stay in the netlist as devices. The netlist holds 57 nets, 349 transistor fingers (8 of them dummies), 5 resistors, 64 MIM units and 797 wiring capacitors.

## Following a schematic change

The script reads spice/ota.spice and spice/nested.spice, and `make layout` stops with a list of differences when the table does not follow them. We follow a change in this order:

1. Copy the tuple that `make layout` prints for each changed device into DEVICES. For a MIM the fourth field is the number of units.
2. Run `make layout` again. The plan check names the device whose fingers, finger width or unit count the plan no longer draws.
3. Edit ROWS for fingers. Add or remove fingers in the strip text and keep the L and R strips equal. A strip's first field is its finger width, so a device whose w/nf changes moves to a strip of that width. Keep every diffusion shorter than about 30 um, because Magic wants every diffusion within 15 um of a tap (LU.3).
4. Edit CAPS_BOTTOM or CAPS_TOP for units. Units of one device that touch share their plates, and a plate may take any shape. A plate with no unit next to the rows leaves through a lane beside its outer column, which widens the gap there.
5. Run `signoff run signoff/goaz_ota.toml --only drc,lvs`, then `signoff extract signoff/goaz_ota.toml goaz_ota`, then `make layout-png`.

The script raises an error where fingers cannot share one diffusion or no trunk fits. Such an error names the strip or the net to move.
