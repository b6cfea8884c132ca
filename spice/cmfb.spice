.subckt goaz_cmfb VDD VSS OUTP OUTN X1 X2 CMO CMT VCM VBN P1 P1B P2 P2B PRE PREB

* OUTPUT LOOP SENSE
* All capacitors are units of 4.4 um x 4.4 um, 41 fF nominal and 48 fF at the high corner.
XCSP1 CMO OUTP sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4 $ 4 units, 166 fF, k_out about 0.6 with two 30 um sink gates
XCSP2 CMO OUTP sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XCSP3 CMO OUTP sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XCSP4 CMO OUTP sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XCSN1 CMO OUTN sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XCSN2 CMO OUTN sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XCSN3 CMO OUTN sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XCSN4 CMO OUTN sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4

* OUTPUT LOOP REFRESH
XCRP1 rotp robp sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4 $ 2 units, half the sense capacitor
XCRP2 rotp robp sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XCRN1 rotn robn sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XCRN2 rotn robn sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XSO1 rotp VBN P2 P2B VDD VSS goaz_tg_sm
XSO2 robp VCM P2 P2B VDD VSS goaz_tg_sm
XSO3 rotp CMO P1 P1B VDD VSS goaz_tg_sm
XSO4 robp OUTP P1 P1B VDD VSS goaz_tg_sm
XSO5 rotn VBN P2 P2B VDD VSS goaz_tg_sm
XSO6 robn VCM P2 P2B VDD VSS goaz_tg_sm
XSO7 rotn CMO P1 P1B VDD VSS goaz_tg_sm
XSO8 robn OUTN P1 P1B VDD VSS goaz_tg_sm

* FIRST-STAGE LOOP SENSE
XCX1 X1 CMT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4 $ 1 unit, 41 fF, a light load on the high-impedance X node
XCX2 X2 CMT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4

* FIRST-STAGE LOOP REFRESH
* Both references are VBN, so each refresh capacitor is emptied in P2 and pulls its sense capacitor toward
* zero in P1.
XCRX1 rxt1 rxb1 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4 $ 1 unit, same as the sense capacitor
XCRX2 rxt2 rxb2 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XSX1 rxt1 VBN P2 P2B VDD VSS goaz_tg_sm
XSX2 rxb1 VBN P2 P2B VDD VSS goaz_tg_sm
XSX3 rxt1 X1 P1 P1B VDD VSS goaz_tg_sm
XSX4 rxb1 CMT P1 P1B VDD VSS goaz_tg_sm
XSX5 rxt2 VBN P2 P2B VDD VSS goaz_tg_sm
XSX6 rxb2 VBN P2 P2B VDD VSS goaz_tg_sm
XSX7 rxt2 X2 P1 P1B VDD VSS goaz_tg_sm
XSX8 rxb2 CMT P1 P1B VDD VSS goaz_tg_sm

* PRESET
XSR1 CMO VBN PRE PREB VDD VSS goaz_tg_sm
XSR2 CMT VBN PRE PREB VDD VSS goaz_tg_sm
XSR3 X1 VBN PRE PREB VDD VSS goaz_tg_sm
XSR4 X2 VBN PRE PREB VDD VSS goaz_tg_sm
.ends goaz_cmfb
