.subckt goaz_cmfb VDD VSS OUTP OUTN X1 X2 CMO CMT VCM VBN VBX P1 P1B P2 P2B GAZP GAZN P1EB PR PRB MODE PRE PREB
* The output loop refreshes in P1 and the first-stage loop in PR, and both take their references in P2.
* P2 is the boosted line. The P1 and PR switches sit
* near VBN and stay plain, except the two on the outputs, which follow the auto-zero bootstraps. At rest CMO - (OUTP + OUTN)/2 = VBX - VCM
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
XCRP1 ROTP ROBP sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 3 units like the sense capacitor, so the loop converges within four samples
XCRP2 ROTP ROBP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCRP3 ROTP ROBP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCRN1 ROTN ROBN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCRN2 ROTN ROBN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCRN3 ROTN ROBN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XSO1 ROTP VBX P2 P2B VDD VSS goaz_tg_sm
XSO2 ROBP VCM P2 P2B VDD VSS goaz_tg_sm
XSO3 ROTP CMO P1 P1B VDD VSS goaz_tg_sm
XSO4 ROBP OUTP GAZP P1EB VDD VSS goaz_tg_sm
XSO5 ROTN VBX P2 P2B VDD VSS goaz_tg_sm
XSO6 ROBN VCM P2 P2B VDD VSS goaz_tg_sm
XSO7 ROTN CMO P1 P1B VDD VSS goaz_tg_sm
XSO8 ROBN OUTN GAZN P1EB VDD VSS goaz_tg_sm

* FIRST-STAGE LOOP SENSE
XCX1 X1 CMT sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 1 unit, a light load on the high-impedance X node
XCX2 X2 CMT sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* FIRST-STAGE LOOP REFRESH
XCRX1 RXT1 RXB1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 1 unit, same as the sense capacitor
XCRX2 RXT2 RXB2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XSX1 RXT1 VBX P2 P2B VDD VSS goaz_tg_sm
XSX2 RXB1 VBN P2 P2B VDD VSS goaz_tg_sm
* The refresh ends with PR, two ticks before P1E, so that auto-zero stores the offset with the loop as it
* stands in P2. Refreshed through P1, the loop stood in auto-zero with the refresh capacitors on X and CMT,
* and the steps of the common modes between that state and P2 came back as offset.
XSX3 RXT1 X1 PR PRB VDD VSS goaz_tg_sm
XSX4 RXB1 CMT PR PRB VDD VSS goaz_tg_sm
XSX5 RXT2 VBX P2 P2B VDD VSS goaz_tg_sm
XSX6 RXB2 VBN P2 P2B VDD VSS goaz_tg_sm
XSX7 RXT2 X2 PR PRB VDD VSS goaz_tg_sm
XSX8 RXB2 CMT PR PRB VDD VSS goaz_tg_sm

* FIRST-STAGE TIES
* While PR restores the nested block, the nested path cannot hold the first-stage common mode, and the
* auto-zero loop turns the tail's output conductance into positive common-mode feedback. These weak
* switches then hold X1 and X2 near VBX, so the first-stage loop stays negative, and the first-stage
* gain of a few tens is enough for the auto-zero until PR opens two ticks before P1E.
XST1 X1 VBX PR PRF VDD VSS goaz_tg_tie
XST2 X2 VBX PR PRF VDD VSS goaz_tg_tie

* FAST-MODE TIE ENABLE
XNANDN1 prf_n PR nand_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small logic
XNANDN2 nand_mid MODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNANDP1 prf_n PR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNANDP2 prf_n MODE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINVN PRF prf_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives about 40 fF of tie gates
XINVP PRF prf_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRESET
XSR1 CMO VBX PRE PREB VDD VSS goaz_tg_pre
XSR2 CMT VBN PRE PREB VDD VSS goaz_tg_pre
XSR3 X1 VBX PRE PREB VDD VSS goaz_tg_pre
XSR4 X2 VBX PRE PREB VDD VSS goaz_tg_pre
.ends goaz_cmfb
