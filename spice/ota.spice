.subckt goaz_ota VDD VSS INP INN OUTP OUTN X1 X2 CMO CMT VBN VBP VBPC VBNC PRT MODET MODEC

* INPUT PAIR
XM1 D1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.5 uA/um, low VGS keeps the tail out of triode
XM2 D2 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* TAIL
XMT TAIL CMT VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA, trimmed by the first-stage CMFB
XMTA TAIL GTA VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA, boosted by branch A
XMTB TAIL GTB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA, boosted by branch B

* NMOS CASCODES
XMC1 X1 VBNC D1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ J = 1 uA/um like the bias stack
XMC2 X2 VBNC D2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* PMOS CASCODES
XMC3 X1 GPCL PC1 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate moved by the boost
XMC4 X2 GPCR PC2 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* PMOS SOURCES
XMC5 PC1 GP1L VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA at VBP
XMC6 PC2 GP1R VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* CASCODE BIAS
XMB1 VBNC VBNC NB VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ replica of the NMOS cascode, fed by IBNC
* The triode devices below NB set the input-pair drains. IBNC drops five times in slow mode, so the
* fast-mode branch is switched out there. The drains sit near 0.35 V in fast mode at tt (settle_fast),
* which leaves the input pair only about 0.1 V of VDS.
XMB2 NB VBNC NBS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, about four times the resistance of all three
XMB4 NBS VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=11 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ split because 20 um is the longest model bin
XMB3 NBF VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=11 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with XMB2 and XMB4, the fast-mode resistance
XSB NB MODET NBF VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ below 0.5 V, so an nfet is enough

* SECOND STAGE
XMN2L OUTP X1 VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ 120 uA at VBN, gm2 about 2 mS
XMN2R OUTN X2 VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.6 ps=240.6
XMNCL OUTP CMO VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 30 uA CMFB sink
XMNCR OUTN CMO VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMP2L OUTP GP2L VDD VDD sky130_fd_pr__pfet_01v8 w=150 l=0.5 ad=43.5 as=43.5 pd=300.6 ps=300.6 $ 150 uA at VBP
XMP2R OUTN GP2R VDD VDD sky130_fd_pr__pfet_01v8 w=150 l=0.5 ad=43.5 as=43.5 pd=300.6 ps=300.6

* MILLER COMPENSATION
XRZL X1 ZL1 VSS sky130_fd_pr__res_high_po w=1 l=4 $ 1.7 kohm, puts the zero near p2 with 2.2 pF in auto-zero
XRSL ZL1 ZL2 VSS sky130_fd_pr__res_high_po w=1 l=15 $ 5 kohm more in slow mode, where gm2 is five times lower
XSNL ZL1 MODET ZL2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ shorts the slow part in fast mode
XSPL ZL1 MODEC ZL2 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCCL1 ZL2 OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ four 0.25 pF units make 1 pF, f_u = gm1/(2 pi Cc) near 60 MHz
XCCL2 ZL2 OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCCL3 ZL2 OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCCL4 ZL2 OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XRZR X2 ZR1 VSS sky130_fd_pr__res_high_po w=1 l=4
XRSR ZR1 ZR2 VSS sky130_fd_pr__res_high_po w=1 l=15
XSNR ZR1 MODET ZR2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSPR ZR1 MODEC ZR2 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCCR1 ZR2 OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCCR2 ZR2 OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCCR3 ZR2 OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCCR4 ZR2 OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* LINK CAPACITORS
XCAL1 GP2L X1 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ two 0.15 pF units make 0.3 pF, second stage as an inverter at high frequency
XCAL2 GP2L X1 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCAR1 GP2R X2 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCAR2 GP2R X2 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* NESTED BLOCK
XNEST VDD VSS INP INN GP1L GP1R GPCL GPCR GP2L GP2R GTA GTB VBN VBP VBPC PRT goaz_nested
.ends goaz_ota
