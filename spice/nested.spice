.subckt goaz_nested VDD VSS INP INN GP1L GP1R GPCL GPCR GP2L GP2R GTA GTB VBN VBP VBPC PRT

* LEVEL SHIFTS
XCLA INP GNA sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 0.15 pF against 60 fF of gate
XCLB INN GNB sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCLC INN GPA sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ cross-coupled copy
XCLD INP GPB sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* BRANCH A, PMOS OUTPUT
XMNA DPA GNA VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA at VBN, follows INP
XMDA DPA DPA VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same density as its targets

* BRANCH B, PMOS OUTPUT
XMNB DPB GNB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMDB DPB DPB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* BRANCH A, NMOS OUTPUT
XMPA DNA GPA VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA at VBP, follows INN
XMEA DNA DNA VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* BRANCH B, NMOS OUTPUT
XMPB DNB GPB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMEB DNB DNB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* COUPLING CAPACITORS
XK1R DPA GP1R sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF, three times the source gate
XKCR DPA GPCR sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ dynamic cascode bias
XK2L1 DPA GP2L sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.5 pF as two of the 0.25 pF units
XK2L2 DPA GP2L sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XK1L DPB GP1L sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XKCL DPB GPCL sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XK2R1 DPB GP2R sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XK2R2 DPB GP2R sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XKTA DNA GTA sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 0.15 pF, tail boost
XKTB DNB GTB sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* RESTORE SWITCHES
XRNA GNA PRT VBN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ every restored level is below 0.75 V
XRNB GNB PRT VBN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRPA GPA PRT VBP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRPB GPB PRT VBP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1L GP1L PRT VBP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1R GP1R PRT VBP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRCL GPCL PRT VBPC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRCR GPCR PRT VBPC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2L GP2L PRT VBP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2R GP2R PRT VBP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRTA GTA PRT VBN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRTB GTB PRT VBN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends goaz_nested
