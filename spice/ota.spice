.subckt goaz_ota VDD VSS INP INN OUTP OUTN X1 X2 CMO CMT VCM VBN VBP VBPC VBNC TR PRT MODET MODEC
* Every biased device is a fifth that is always on and four fifths that MODE switches out in slow
* mode, so each current falls five times at the same density and the same gate level. Fingers are 2 um
* wide like the bias replicas, because the threshold of this kit moves with the finger width.

* INPUT PAIR
XM1 D1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=28 l=0.35 nf=4 ad=5.075 as=5.075 pd=36.45 ps=36.45 $ W/L = 80 at 0.7 uA/um, least gate area for gm1
XM2 D2 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=28 l=0.35 nf=4 ad=5.075 as=5.075 pd=36.45 ps=36.45

* TAIL
XMT TAIL CMT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ 20 uA at 1 uA/um, the VBN density
XMTF TAIL CMT VSSF1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61
XMTA TAIL GTA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA, boosted by branch A
XMTAF TAIL GTA VSSF1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45
XMTB TAIL GTB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA, boosted by branch B
XMTBF TAIL GTB VSSF1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45
XSW1 VSSF1 MODET VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ 32 uA, about 1 mV

* NMOS CASCODES
XMC1 X1 VBNC D1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ 1 uA/um like the cascode replica
XMC1F X1 VBNC D1F VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61
XSC1 D1F MODET D1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ 16 uA near 0.4 V, about 1 mV
XMC2 X2 VBNC D2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
XMC2F X2 VBNC D2F VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61
XSC2 D2F MODET D2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87

* PMOS SOURCES
XMS1 PC1A GP1L VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA at 2 uA/um, the VBP density
XMS1F PC1B GP1LF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45
XMS2 PC2A GP1R VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2F PC2B GP1RF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45

* PMOS CASCODES
XMP1 X1 GPCL PC1A VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate moved by the boost
XMP1F X1 GPCL PC1B VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45
XMP2 X2 GPCR PC2A VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2F X2 GPCR PC2B VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45

* SECOND STAGE
XMN2L OUTP X1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 90 uA at 3 uA/um, which lifts X for the first-stage window
XMN2LF OUTP X1 VSSF2 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=12 ad=3.77 as=3.77 pd=29.77 ps=29.77
XMN2R OUTN X2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMN2RF OUTN X2 VSSF2 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=12 ad=3.77 as=3.77 pd=29.77 ps=29.77
XMNCL OUTP CMO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ 60 uA, 40% of the sink under the output CMFB
XMNCLF OUTP CMO VSSF2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61
XMNCR OUTN CMO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
XMNCRF OUTN CMO VSSF2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61
XSW2 VSSF2 MODET VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.425 as=9.425 pd=68.77 ps=68.77 $ 240 uA, about 3 mV
XMP2L OUTP GP2L VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61 $ 160 uA at the VBP density
XMP2LF OUTP GP2LF VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=32 ad=9.57 as=9.57 pd=75.57 ps=75.57
XMP2R OUTN GP2R VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61
XMP2RF OUTN GP2RF VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=32 ad=9.57 as=9.57 pd=75.57 ps=75.57

* SLOW-MODE GATE SWITCHES
* The PMOS gates are coupled nodes, so their switched parts are cut at the gate and held at VDD.
XGP1L GP1LF MODET GP1L VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, passes 0.3 to 0.8 V
XGU1L GP1LF MODET VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, so that its leak does not tie the floating gate in fast mode
XGP1R GP1RF MODET GP1R VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGU1R GP1RF MODET VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGP2L GP2LF MODET GP2L VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ keeps 0.2 pF of gate above 1 GHz
XGU2L GP2LF MODET VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGP2R GP2RF MODET GP2R VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGU2R GP2RF MODET VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* MILLER COMPENSATION
XRZL X1 ZL1 VSS sky130_fd_pr__res_high_po w=1 l=4.3 $ 2 kohm, zero near the auto-zero second pole
XRSL ZL1 ZL2 VSS sky130_fd_pr__res_high_po w=1 l=23 $ 8 kohm more in slow mode, where gm2 is five times lower
XSNL ZL1 MODET ZL2 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=6.38 as=6.38 pd=47.19 ps=47.19 $ shorts the slow part in fast mode, wide because Z sits near 0.75 V, where a narrow gate is open at ss_cold
XSPL ZL1 MODEC ZL2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCCL1 ZL2 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Cc, 15 units of 53 fF, f_u near 60 MHz
XCCL2 ZL2 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCL3 ZL2 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCL4 ZL2 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCL5 ZL2 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCL6 ZL2 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCL7 ZL2 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCL8 ZL2 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCL9 ZL2 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCL10 ZL2 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCL11 ZL2 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCL12 ZL2 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCL13 ZL2 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCL14 ZL2 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCL15 ZL2 OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRZR X2 ZR1 VSS sky130_fd_pr__res_high_po w=1 l=4.3
XRSR ZR1 ZR2 VSS sky130_fd_pr__res_high_po w=1 l=23
XSNR ZR1 MODET ZR2 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=6.38 as=6.38 pd=47.19 ps=47.19
XSPR ZR1 MODEC ZR2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCCR1 ZR2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCR2 ZR2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCR3 ZR2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCR4 ZR2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCR5 ZR2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCR6 ZR2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCR7 ZR2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCR8 ZR2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCR9 ZR2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCR10 ZR2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCR11 ZR2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCR12 ZR2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCR13 ZR2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCR14 ZR2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCR15 ZR2 OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* LINK CAPACITORS
XCAL1 GP2L X1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 5 units, second stage as an inverter at high frequency
XCAL2 GP2L X1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCAL3 GP2L X1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCAL4 GP2L X1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCAL5 GP2L X1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCAR1 GP2R X2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCAR2 GP2R X2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCAR3 GP2R X2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCAR4 GP2R X2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCAR5 GP2R X2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* NMOS CASCODE BIAS
* The follower is one finger of the input pair at its finger current, so TR sits near the tail voltage.
* The 4 uA fed into VBNC crosses XRD into TR, so the cascode replica's source sits 0.2 V above TR. TR
* sinks that current and the follower's. At ss_cold the core inputs sit about 0.12 V above VCM in the
* auto-zero phase and the tail rises with them, so the drop is sized for that corner.
XMF VDD VCM TR VSS sky130_fd_pr__nfet_01v8 w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 5 uA fast, 1 uA slow
XRD S2 TR VSS sky130_fd_pr__res_high_po w=0.37 l=54.6 $ 50 kohm
XMCR VBNC VBNC S2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ 4 uA at the cascode density
XCBN1 VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ holds VBNC against the cascode gate coupling
XCBN2 VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* START-UP PATH
* If the core wakes with its inputs near ground, the pair is off and X rises to VDD, so the outputs
* and through auto-zero the inputs stay low. The first-stage CMFB then drives CMT high, and these
* devices pull the cascodes down from the tail whatever the inputs do. At rest CMT sits 0.2 to 0.3 V
* below the pair's gates, and they carry some 20 nA.
XML1 D1 CMT TAIL VSS sky130_fd_pr__nfet_01v8 w=42 l=0.35 nf=6 ad=7.105 as=7.105 pd=51.03 ps=51.03 $ 1.5 times the pair, so CMT near VBN outruns the PMOS source
XML2 D2 CMT TAIL VSS sky130_fd_pr__nfet_01v8 w=42 l=0.35 nf=6 ad=7.105 as=7.105 pd=51.03 ps=51.03

* NESTED BLOCK
XNEST VDD VSS INP INN GNA GNB GPA GPB GP1L GP1R GPCL GPCR GP2L GP2R GTA GTB VBN VBP VBPC PRT MODET MODEC goaz_nested

.ends goaz_ota
