.subckt goaz_cmfb VDD VSS OUTP OUTN X1 X2 CMO CMT VCM VBN VBX P1H P1C P2H P2C PRET PREC
* Both loops refresh in P1 and take their references in P2. At rest CMO - (OUTP + OUTN)/2 = VBX - VCM
* and CMT - (X1 + X2)/2 = VBN - VBX, so the sinks and the tail run at their design currents when the
* outputs sit at VCM and the first-stage outputs at the second-stage replica level VBX.

* OUTPUT LOOP SENSE
XCSP1 CMO OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 3 units, 160 fF against 80 fF of sink gates
XCSP2 CMO OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSP3 CMO OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN1 CMO OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN2 CMO OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN3 CMO OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* OUTPUT LOOP REFRESH
XCRP1 ROTP ROBP sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 1 unit, a third of the sense capacitor
XCRN1 ROTN ROBN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XSO1 ROTP VBX P2H P2C VDD VSS goaz_tg_sm
XSO2 ROBP VCM P2H P2C VDD VSS goaz_tg_sm
XSO3 ROTP CMO P1H P1C VDD VSS goaz_tg_sm
XSO4 ROBP OUTP P1H P1C VDD VSS goaz_tg_sm
XSO5 ROTN VBX P2H P2C VDD VSS goaz_tg_sm
XSO6 ROBN VCM P2H P2C VDD VSS goaz_tg_sm
XSO7 ROTN CMO P1H P1C VDD VSS goaz_tg_sm
XSO8 ROBN OUTN P1H P1C VDD VSS goaz_tg_sm

* FIRST-STAGE LOOP SENSE
XCX1 X1 CMT sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 1 unit, a light load on the high-impedance X node
XCX2 X2 CMT sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* FIRST-STAGE LOOP REFRESH
XCRX1 RXT1 RXB1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 1 unit, same as the sense capacitor
XCRX2 RXT2 RXB2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XSX1 RXT1 VBX P2H P2C VDD VSS goaz_tg_sm
XSX2 RXB1 VBN P2H P2C VDD VSS goaz_tg_sm
XSX3 RXT1 X1 P1H P1C VDD VSS goaz_tg_sm
XSX4 RXB1 CMT P1H P1C VDD VSS goaz_tg_sm
XSX5 RXT2 VBX P2H P2C VDD VSS goaz_tg_sm
XSX6 RXB2 VBN P2H P2C VDD VSS goaz_tg_sm
XSX7 RXT2 X2 P1H P1C VDD VSS goaz_tg_sm
XSX8 RXB2 CMT P1H P1C VDD VSS goaz_tg_sm

* PRESET
XSR1 CMO VBX PRET PREC VDD VSS goaz_tg_sm
XSR2 CMT VBN PRET PREC VDD VSS goaz_tg_sm
XSR3 X1 VBX PRET PREC VDD VSS goaz_tg_sm
XSR4 X2 VBX PRET PREC VDD VSS goaz_tg_sm
.ends goaz_cmfb
