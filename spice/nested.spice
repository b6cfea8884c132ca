.subckt goaz_nested VDD VSS INP INN GNA GNB GPA GPB GP1L GP1R GPCL GPCR GP2L GP2R GTA GTB VBN VBP VBPC PRT MODET MODEC
* Each branch is a fifth always on and four fifths on a rail that MODE opens in slow mode.

* LEVEL SHIFTS
XCLA1 INP GNA sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 2 units against about 60 fF of gate
XCLA2 INP GNA sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCLB1 INN GNB sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCLB2 INN GNB sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCLC1 INN GPA sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ cross-coupled copy, 1 unit against 30 fF
XCLD1 INP GPB sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* BRANCH A, PMOS OUTPUT
XMNA DPA GNA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ 20 uA at the VBN density, follows INP
XMNAF DPA GNA VSSFN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61
XMDA DPA DPA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VBP density, so DPA rests at VBP
XMDAF DPA DPA VDDFN VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45

* BRANCH B, PMOS OUTPUT
XMNB DPB GNB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
XMNBF DPB GNB VSSFN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61
XMDB DPB DPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDBF DPB DPB VDDFN VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45

* BRANCH A, NMOS OUTPUT
XMPA DNA GPA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA at the VBP density, follows INN
XMPAF DNA GPA VDDFN VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45
XMEA DNA DNA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ VBN density, so DNA rests at VBN
XMEAF DNA DNA VSSFN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61

* BRANCH B, NMOS OUTPUT
XMPB DNB GPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPBF DNB GPB VDDFN VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45
XMEB DNB DNB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
XMEBF DNB DNB VSSFN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61

* SLOW-MODE RAILS
XSWN VSSFN MODET VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87 $ 32 uA, about 1 mV
XSWP VDDFN MODEC VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45 $ 32 uA, about 2 mV

* COUPLING CAPACITORS
XK1R1 DPA GP1R sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 2 units, three times the source gate
XK1R2 DPA GP1R sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XKCR1 DPA GPCR sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ dynamic cascode bias
XKCR2 DPA GPCR sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XK2L1 DPA GP2L sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 2 units, more puts a doublet in the settling
XK2L2 DPA GP2L sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XK1L1 DPB GP1L sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XK1L2 DPB GP1L sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XKCL1 DPB GPCL sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XKCL2 DPB GPCL sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XK2R1 DPB GP2R sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XK2R2 DPB GP2R sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XKTA1 DNA GTA sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 2 units, tail boost
XKTA2 DNA GTA sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XKTB1 DNB GTB sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XKTB2 DNB GTB sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* RESTORE SWITCHES
XRGNA GNA PRT VBN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles 0.2 pF within 20 ns at ss_cold, every restored level is below 0.8 V
XRGNB GNB PRT VBN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRGPA GPA PRT VBP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRGPB GPB PRT VBP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRGP1L GP1L PRT VBP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRGP1R GP1R PRT VBP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRGPCL GPCL PRT VBPC VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRGPCR GPCR PRT VBPC VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRGP2L GP2L PRT VBP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRGP2R GP2R PRT VBP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRGTA GTA PRT VBN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRGTB GTB PRT VBN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SLOW-MODE TAIL HOLD
* DNA and DNB follow the core inputs' common mode, which moves with the supply in the hold phase, and
* the tail boost passes it to the tail, where the slow-mode fifths' mismatch turns it into a differential
* error. Slow mode has time to settle without the boost, so there the tail gates stay at their rest level.
XSGTA GTA MODEC VBN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 10 kohm against the 1.5 Mohm of KTA at 1 MHz, small junction on GTA in fast mode
XSGTB GTB MODEC VBN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends goaz_nested
