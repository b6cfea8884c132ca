* SHARED BOOSTER
* LINE drives the nfet halves of every switch of one phase. It rises to VDD with EN and is lifted
* above VDD while BST is high as well, by the share of VCM that BOOST couples onto it.
.subckt goaz_boost LINE EN ENB BST VCM VDD VSS

* BOOST CONTROL
* Each edge runs in a fixed order. At the lift, plain drops the doubler first, boost starts the lift
* one gate later, and ground lets bottom go only once the lift is on, so bottom never floats. At the
* end, boost stops the lift, and ground and then pull take bottom and the line down.
XBSTN bst_n BST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small logic
XBSTP bst_n BST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCBST bst_n VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF, large against the gate-drain charge of XBSTN, XBSTP and XBOP2
XPLN1 plain ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPLN2 plain BST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPLP1 pl_mid ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLP2 plain BST pl_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLINVN plain_n plain VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPLINVP plain_n plain VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCPLAIN plain_n VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF, twice XCD2, damps what the pump returns onto plain_n
XBON1 boost ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBON2 boost bst_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBOP1 bo_mid ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBOP2 boost bst_n bo_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCBOOST boost VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF, holds boost while bottom lifts under XLIFTN and XPASSON
XGDN ground boost VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives XGROUND
XGDP ground boost VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPDN1 pull EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the line pull-down
XPDN2 pull boost VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDP1 pd_mid EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow rise, so the line falls after bottom
XPDP2 pull boost pd_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCPULL pull VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF, so the fall of boost does not kick pull below ground

* GATE DOUBLER OF THE CHARGE DEVICE
* charge_gate is pumped to 2 VDD for the plain interval only, so XCHARGE holds the capacitor at VDD
* while the line closes plain and lets go before the lift.
XCD1 charge_gate plain sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 55 fF against about 20 fF of gates and junctions
XCD2 charge_gate_b plain_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ enough to lift XD1 a threshold above VDD
XD1 VDD charge_gate_b charge_gate VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ its gate load keeps charge_gate_b within VDD of charge_gate
XD2 VDD charge_gate charge_gate_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTART1 VDD VDD charge_gate VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ floor of VDD less a threshold from power-up
XSTART2 VDD VDD charge_gate_b VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BOOST CAPACITOR
XCB top bottom sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ 0.36 V of lift on the P1 line at ss_cold
XCHARGE VDD charge_gate top VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ refills the line charge within the plain tick
XHOLD top LINE VDD top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ charges top to VDD through a long reset

* LINE SWITCH
XPASS LINE pass_gate top top sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ line from 0 to VDD in about 1 ns, slow enough for XCHARGE to hold top
XPASSOFF pass_gate LINE top top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPASSPROT pass_gate VDD pass_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VDD on its gate keeps the lifted top off XPASSON
XPASSPLAIN pass_mid plain VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XPASSON, turns XPASS on for the plain interval
XPASSON pass_mid boost bottom VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass_gate follows bottom only while boost is high

* LINE PULL-DOWN
XPROT LINE VCM pull_mid VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ VCM on its gate keeps the lifted line off XPULL and its own oxide within VDD
XPULL pull_mid pull VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overrides XPASS when the line opens

* LIFT
XGROUND bottom ground VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds bottom while the line draws on top at the plain close
XLIFTN VCM boost bottom VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes bottom to about 0.77 V at ss_cold
XLIFTP bottom lift_gate VCM VCM sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ well at VCM, finishes the lift
* lift_gate swings between VSS and VCM only, so XLIFTP never has more than VCM from gate to drain.
XLGN lift_gate boost VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small logic
XLGP lift_gate boost VCM VCM sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends goaz_boost

* TRACKING BOOTSTRAP
* Protected bootstrap after Abo and Gray. While EN and BST are both high, GATE sits at about k (VDD + B).
.subckt goaz_boot GATE B EN BST VDD VSS

* BOOST CONTROL
* The lift ends with EN, so the auto-zero gates open at tick 8 while P1B stays high until tick 9.
* XPRECHARGE turns on before the pull-down lets go and off before it pulls, so GATE is never left
* floating to take the charge of a switching device. late starts the lift a few tenths of a ns after
* boost. Its delay comes from capacitors on short inverters, because long-channel inverters kicked
* late_n and late beyond the rails through their gate-drain charge.
* ground lets bottom go with boost but takes it down only with late, once GATE is low, so that XTRACK
* draws nothing from B at the end.
XNANDN1 boost_n EN nand_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small logic
XNANDN2 nand_mid BST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNANDP1 boost_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNANDP2 boost_n BST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINVN boost boost_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice XINVP, holds boost at ground at the end of the lift
XINVP boost boost_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCBOOST boost VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF, holds boost while pre_mid rises under XPRECHARGE
XPULLN pull boost VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the gate pull-down and XGROUND
XPULLP pull boost VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCPULL pull VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF, large against the gate-drain charge of XPULLN and XPULLP
XLATEN1 late_n boost VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the capacitors set the delay
XLATEP1 late_n boost VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLATE1 late_n VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF, large against the gate-drain capacitance of the inverters
XLATEN2 late late_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLATEP2 late late_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLATE2 late VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ also damps the charge that kick returns through XKICKN and XKICKP
XGNDN1 ground boost VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives XGROUND
XGNDN2 ground late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNDP1 gnd_mid boost VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGNDP2 ground late gnd_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BOOST CAPACITOR
XCB top bottom sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ k near 0.87 with one switch gate
XCHARGE top GATE VDD top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges top while GATE is low

* GATE SWITCH
* XPRECHARGE first lifts GATE toward VDD from VDD, so that XTRACK already holds bottom at a low B and
* top has less charge to give. The fall of kick then couples pass_gate down and XPASS starts the
* lift, and XPASSHOLD keeps pass_gate at bottom once GATE is up. No device with VDD on its gate
* touches bottom, which dips while top charges GATE.
XPRECHARGE VDD boost pre_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off once GATE is above VDD
XPREPROT pre_mid VDD GATE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VDD on its gate keeps the lifted gate off XPRECHARGE
XKICKN kick late VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall starts the lift, holds kick at ground when pass_gate drops at the end
XKICKP kick late VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ very long, so kick returns over tens of ns and lifts nothing at the end
XCKICK pass_gate kick sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ takes pass_gate about 0.7 VDD down from top
XCKICKLOAD kick VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 70 fF, four times XCKICK, so that pass_gate moves kick little
XPASS GATE pass_gate top top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPASSOFF pass_gate GATE top top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds pass_gate at top against the slow return of kick
XPASSHOLD pass_gate GATE bottom VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds pass_gate at bottom while GATE is up

* GATE PULL-DOWN
XPROT GATE VDD pull_mid VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ VDD on its gate keeps the lifted gate off XPULL
XPULL pull_mid pull VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* TRACKING
XGROUND bottom ground pull_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTRACK B GATE bottom VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bottom follows B
.ends goaz_boot

* INPUT SWITCH
.subckt goaz_tg_in A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ on the P1 line, carries 0.65 to 1.05 V
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ carries 1.05 to 1.15 V
.ends goaz_tg_in

* AUTO-ZERO SWITCH
* A is the output and B the top plate, which the bootstrap follows. At the lift the top plate is the
* lower terminal whenever the gap is wide, because the output comes back from the held level above it.
* GATE brings the bootstrapped gate out for the refresh switches on the output.
.subckt goaz_tg_az A B EN ENB BST GATE VDD VSS
XBOOT GATE B EN BST VDD VSS goaz_boot
XMB A GATE B VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ bootstrapped half, about 340 ohm at ss_hot with the plain halves
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ plain half for the first tick, the output may be near ground
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ plain half for an output near VDD

* DUMMIES
XDN B ENB B VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of XMB and XMN
XDP B EN B VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XMP

* SHARED-EDGE PULL-DOWN
* ENB takes the bootstrapped gate down on the driver's own edge, ahead of the bootstrap's logic. Both
* auto-zero switches then open together, because a skew between them of a few ps, from the threshold
* mismatch of the small logic devices, left up to 1 mV of offset.
XPROTE GATE VDD pe_mid VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16 $ VDD on its gate keeps the lifted gate off XPULLE, two fingers to halve the drain on the gate
XPULLE pe_mid ENB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ outruns XPULL, so the logic's mismatch acts only once the gate is low
.ends goaz_tg_az

* COMMON-MODE SWITCH
.subckt goaz_tg_cm A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ on the P2 line, 300 ohm at 0.9 V at ss_cold
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ brings the bottom plate down from the input level
.ends goaz_tg_cm

* FEEDBACK SWITCH
* A is the Cf bottom plate and B the output, which the bootstrap follows.
.subckt goaz_tg_fb A B EN ENB BST VDD VSS
XBOOT gate B EN BST VDD VSS goaz_boot
XMB A gate B VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bootstrapped half, about 220 ohm at ss_cold with XMP
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ plain half for the first tick
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ carries the top of the range
.ends goaz_tg_fb

* SMALL SWITCH
.subckt goaz_tg_sm A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boosted, or plain below 10 kohm up to 0.75 V
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends goaz_tg_sm

* PRESET SWITCH
.subckt goaz_tg_pre A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lifts 2 pF from 0 V to about 0.85 V within 400 ns at ss_cold
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends goaz_tg_pre

* WEAK TIE
* In slow mode the first stage runs at a fifth of its current, so only a fifth of the tie stays, the
* branch on EN. The op-amp's input while PR restores the level shifts then lies as close to its final
* offset as in fast mode, because any difference is left on the level shifts as an imbalance of the
* nested branches, which turns supply ripple into a differential error. ENF is EN in fast mode only.
.subckt goaz_tg_tie A B EN ENF VDD VSS
XMN A EN MID VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ a fifth of 16 um, 0.5 to 5 kohm near 0.7 V over the corners at 16 um
XR MID B VSS sky130_fd_pr__res_high_po w=1 l=31 $ 10.4 kohm, five times the 2.1 kohm of the whole tie, so the tie varies less than the switch
XMNF A ENF MIDF VSS sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 nf=2 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ the other four fifths
XRF MIDF B VSS sky130_fd_pr__res_high_po w=1 l=6.85 $ 2.6 kohm
.ends goaz_tg_tie
