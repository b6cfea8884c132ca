.subckt goaz_bias VDD VSS IREF MODE MODEB VBN VBP VBPC IBNC

* REFERENCE DIODE AND VBN
XRL IREF VBN VSS sky130_fd_pr__res_high_po w=1 l=2 $ 1 kohm strap from the IREF line to the reservoir, no DC current
XMR0 IREF VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 um carries IREF at J = 1 uA/um
XMR1 IREF VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR2 refslow VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ slow mode adds 40 um for J = 0.2 uA/um
XMR3 refslow VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR4 refslow VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR5 refslow VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR6 refslow VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR7 refslow VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR8 refslow VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR9 refslow VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMS0N refslow MODEB IREF VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 uA drops 5 mV
XMS0P refslow MODE IREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF reservoir

* VBP DIODE
* The sinks hang on the diode directly. A cascode biased from VBP made a loop that stayed off after a
* supply ramp from 0 V, with VBP at VDD and no current anywhere on the PMOS side.
XMN10 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA fast
XMN11 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP10 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same width as the sink, so the same J
XMP11 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN12 vbpslown VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ slow mode raises the diode current to 5 uA for gm
XMN13 vbpslown VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN14 vbpslown VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP12 vbpslowp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP13 vbpslowp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP14 vbpslowp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMS1N vbpslown MODEB VBP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1P vbpslown MODE VBP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2N vbpslowp MODEB VBP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2P vbpslowp MODE VBP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCP VBP VDD sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF reservoir

* CASCODE BIAS VBPC
* A long-L diode in strong inversion sits about 0.22 V of VSG above an L = 0.5 um cascode at J.
* Its current per unit doubles in slow mode to keep that margin where the cascode is in weak inversion.
XMN20 VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 uA fast, 1 uA slow
XMC0 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=6.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ L sets VSD of the source device, 0.17 to 0.25 V
XMC1 vbpcfast VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=6.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fast mode only, half the current per unit
XMS3N vbpcfast MODE VBPC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3P vbpcfast MODEB VBPC VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCC VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF reservoir

* IBNC MIRROR
XMN30 vbpi VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 uA fast, 1 uA slow
XMP30 ibncrs vbpi VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascoded diode, same VSD as the output source
XMP31 vbpi VBPC ibncrs VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCI vbpi VDD sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF filter
XMP32 ibncs vbpi VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1:1 copy
XMP33 IBNC VBPC ibncs VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends goaz_bias
