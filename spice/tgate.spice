* INPUT SWITCH
.subckt goaz_tg_in A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w=9.5 l=0.15 ad=2.755 as=2.755 pd=19.58 ps=19.58 $ least gate area for 1 kohm over 0.65 to 1.15 V, the nfet carries the bottom
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ carries the top, both halves are weak at 0.95 to 1.05 V
.ends goaz_tg_in

* AUTO-ZERO SWITCH
.subckt goaz_tg_az A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 250 ohm up to 0.95 V, where the pfet adds a tenth
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ a third of the nfet, matches its current at ss 85 C

* DUMMIES
XDN B ENB B VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ half of XMN, takes back its top-plate charge
XDP B EN B VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of XMP
.ends goaz_tg_az

* COMMON-MODE SWITCH
.subckt goaz_tg_cm A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 300 ohm at 0.9 V, where the pfet adds little
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a third of the nfet, matches its current at ss 85 C
.ends goaz_tg_cm

* FEEDBACK SWITCH
.subckt goaz_tg_fb A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ least gate area for 300 ohm over 0.4 to 1.4 V, the nfet carries the bottom
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ carries the top, both halves are weak at 0.95 to 1.05 V
.ends goaz_tg_fb

* SMALL SWITCH
.subckt goaz_tg_sm A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ least gate charge for 10 kohm over 0.2 to 1.5 V
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ carries the top, both halves are weak at 0.95 to 1.05 V
.ends goaz_tg_sm
