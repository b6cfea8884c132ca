.subckt goaz_bias VDD VSS IREF MODET MODEC VBN VBP VBPC VBX VBNC TR
* Every level is a diode at the density and finger width of the devices it sets, so the levels are the
* same in both modes. Only the follower current of the cascode bias falls with MODE, as the pair's does.

* REFERENCE DIODE AND VBN
XRL IREF VBN VSS sky130_fd_pr__res_high_po w=1 l=2 $ strap from the IREF line to the reservoir, no DC current
XMR IREF VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 10 uA at 1 uA/um, the tail and nested density
XCN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF reservoir for the restore loads

* VBP DIODE
XMN1 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ 4 uA
XMP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA/um like every PMOS source of the core
XCP VBP VDD sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF reservoir

* PMOS CASCODE BIAS VBPC
* The drop across XRP is the VSD of the core's PMOS sources, and XMP2 is a cascode at their density.
XMN2 VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ 4 uA
XRP VDD PS VSS sky130_fd_pr__res_high_po w=0.35 l=74 $ 75 kohm with the heads, 0.3 V at 4 uA, VDSAT plus 0.1 V
XMP2 VBPC VBPC PS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA/um
XCC VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF reservoir

* SECOND-STAGE REPLICA VBX
* The CMFB holds the first-stage outputs and the output sinks at this level.
XMP3 VBX VBP VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.5 nf=5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 30 uA, stiff against the presets and ties that pull VBX
XMN3 VBX VBX VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5 ad=1.45 as=1.45 pd=11.45 ps=11.45 $ 3 uA/um like the second stage
XCX VBX VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF reservoir

* NMOS CASCODE BIAS CURRENTS
XMP4 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 uA into the cascode replica, both modes
XMN4 TR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ takes back the replica's 4 uA
XMN5 TR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower, 1 uA slow
XMN5F TR VBN VSSFB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ follower, 4 uA more in fast mode
XSWB VSSFB MODET VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends goaz_bias
