tgate_ron
* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VVCM vcm_source 0 {vcm}
RVCM vcm_source vcm 50
VVBN vbn 0 0.62

* PHASES
* Slow-mode ticks of 50 ns, so every boosted line holds for its longest interval. Reset runs from
* 10 ns to 400 ns, and the sample starts at 400 ns.
VP1 p1_source 0 pwl(0 0 400n 0 400.2n {vdd} 850n {vdd} 850.2n 0)
VP1E p1e_source 0 pwl(0 0 400n 0 400.2n {vdd} 800n {vdd} 800.2n 0)
VP2 p2_source 0 pwl(0 0 900n 0 900.2n {vdd} 1350n {vdd} 1350.2n 0)
VP1B p1b_source 0 pwl(0 0 450n 0 450.2n {vdd} 850n {vdd} 850.2n 0)
VP2B p2b_source 0 pwl(0 0 950n 0 950.2n {vdd} 1350n {vdd} 1350.2n 0)
VPR pr_source 0 pwl(0 0 10n 0 10.2n {vdd} 700n {vdd} 700.2n 0)
VPRE pre_source 0 pwl(0 0 10n 0 10.2n {vdd} 400n {vdd} 400.2n 0)
VMODE mode_source 0 0
RP1 p1_source p1 100
RP1E p1e_source p1e 100
RP2 p2_source p2 100
RP1B p1b_source p1b 100
RP2B p2b_source p2b 100
RPR pr_source pr 100
RPRE pre_source pre 100
RMODE mode_source mode 100

* DRIVERS AND BOOSTERS
XDRV vdd 0 p1 p1e p2 p1b p2b pr pre mode p1t p1c p1et p1ec p2t p2c p1bt p2bt prt prc pret prec modet modec goaz_drv
XBP1 p1l p1t p1c p1bt vcm vdd 0 goaz_boost
XBP2 p2l p2t p2c p2bt vcm vdd 0 goaz_boost

* SIGNAL LEVELS
* Each switch under test sits between a level ramped across its range and the same level 10 mV
* lower. Its mirror ramps the other way, as the two sides of the stage do. The small switches are
* measured on the P2 line and on the auto-zero gate across their range, and plain on P1 near VBN.
VINA ina 0 pwl(0 0.655 480n 0.655 840n 1.155)
VINB inb 0 pwl(0 0.645 480n 0.645 840n 1.145)
VINMA inma 0 pwl(0 1.155 480n 1.155 840n 0.655)
VINMB inmb 0 pwl(0 1.145 480n 1.145 840n 0.645)
VSMA sma 0 pwl(0 0.505 480n 0.505 840n 0.755)
VSMB smb 0 pwl(0 0.495 480n 0.495 840n 0.745)
VSMMA smma 0 pwl(0 0.755 480n 0.755 840n 0.505)
VSMMB smmb 0 pwl(0 0.745 480n 0.745 840n 0.495)
VAZA aza 0 pwl(0 0.855 480n 0.855 790n 0.955)
VAZB azb 0 pwl(0 0.845 480n 0.845 790n 0.945)
VAZMA azma 0 pwl(0 0.955 480n 0.955 790n 0.855)
VAZMB azmb 0 pwl(0 0.945 480n 0.945 790n 0.845)
VAZC azc 0 pwl(0 0.845 480n 0.845 790n 0.945)
VAZMC azmc 0 pwl(0 0.945 480n 0.945 790n 0.845)
VCMA cma 0 {vcm+5m}
VCMB cmb 0 {vcm-5m}
VCMMA cmma 0 {vcm+5m}
VCMMB cmmb 0 {vcm-5m}
VS2A s2a 0 pwl(0 0.505 980n 0.505 1340n 1.205)
VS2B s2b 0 pwl(0 0.495 980n 0.495 1340n 1.195)
VS2MA s2ma 0 pwl(0 1.205 980n 1.205 1340n 0.505)
VS2MB s2mb 0 pwl(0 1.195 980n 1.195 1340n 0.495)
VFBA fba 0 pwl(0 0.405 905n 0.405 945n 1.405 980n 0.405 1340n 1.405)
VFBB fbb 0 pwl(0 0.395 905n 0.395 945n 1.395 980n 0.395 1340n 1.395)
VFBMA fbma 0 pwl(0 1.405 905n 1.405 945n 0.405 980n 1.405 1340n 0.405)
VFBMB fbmb 0 pwl(0 1.395 905n 1.395 945n 0.395 980n 1.395 1340n 0.395)
VPREA prea 0 pwl(0 0.205 60n 0.205 380n 0.605)
VPREB preb 0 pwl(0 0.195 60n 0.195 380n 0.595)

* SWITCHES UNDER TEST
XIN ina inb p1l p1c vdd 0 goaz_tg_in
XINM inma inmb p1l p1c vdd 0 goaz_tg_in
XSM1 sma smb p1t p1c vdd 0 goaz_tg_sm
XSM1M smma smmb p1t p1c vdd 0 goaz_tg_sm
XAZ aza azb p1et p1ec p1bt gaz vdd 0 goaz_tg_az
XAZM azma azmb p1et p1ec p1bt gazm vdd 0 goaz_tg_az
XSMAZ aza azc gaz p1ec vdd 0 goaz_tg_sm
XSMAZM azma azmc gazm p1ec vdd 0 goaz_tg_sm
XCM cma cmb p2l p2c vdd 0 goaz_tg_cm
XCMM cmma cmmb p2l p2c vdd 0 goaz_tg_cm
XSM2 s2a s2b p2l p2c vdd 0 goaz_tg_sm
XSM2M s2ma s2mb p2l p2c vdd 0 goaz_tg_sm
XFB fbb fba p2t p2c p2bt vdd 0 goaz_tg_fb
XFBM fbmb fbma p2t p2c p2bt vdd 0 goaz_tg_fb
XPRE prea preb pret prec vdd 0 goaz_tg_pre

* PRESET LIFT
* One preset gate lifts 2 pF from 0 V toward VCM while PRE is high.
XPRELIFT vcm lift pret prec vdd 0 goaz_tg_pre
XCLIFT lift 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ic v(lift)=0

* REST OF THE LINE LOADS
XLIN1 vcm vcm p1l p1c vdd 0 goaz_tg_in
XLIN2 vcm vcm p1l p1c vdd 0 goaz_tg_in
XLSM11 vbn vbn p1t p1c vdd 0 goaz_tg_sm
XLSM12 vbn vbn p1t p1c vdd 0 goaz_tg_sm
XLSM13 vbn vbn p1t p1c vdd 0 goaz_tg_sm
XLSM14 vbn vbn p1t p1c vdd 0 goaz_tg_sm
XLSM21 vcm vcm p2l p2c vdd 0 goaz_tg_sm
XLSM22 vcm vcm p2l p2c vdd 0 goaz_tg_sm
XLSM23 vbn vbn p2l p2c vdd 0 goaz_tg_sm
XLSM24 vbn vbn p2l p2c vdd 0 goaz_tg_sm
XLSM25 vbn vbn p2l p2c vdd 0 goaz_tg_sm
XLSM26 vbn vbn p2l p2c vdd 0 goaz_tg_sm
XLPRE1 vcm vcm pret prec vdd 0 goaz_tg_pre
XLPRE2 vcm vcm pret prec vdd 0 goaz_tg_pre
XLPRE3 vcm vcm pret prec vdd 0 goaz_tg_pre
XLPRE4 vcm vcm pret prec vdd 0 goaz_tg_pre
XLPRE5 vcm vcm pret prec vdd 0 goaz_tg_pre
XLPRE6 vcm vcm pret prec vdd 0 goaz_tg_pre
XLPRE7 vcm vcm pret prec vdd 0 goaz_tg_pre
XLPRE8 vcm vcm pret prec vdd 0 goaz_tg_pre
XLPRE9 vcm vcm pret prec vdd 0 goaz_tg_pre
XLPRE10 vcm vcm pret prec vdd 0 goaz_tg_pre

* RESTORE AND MODE LOADS
XLPR1 vcm prt vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPR2 vcm prt vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPR3 vcm prt vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPR4 vcm prt vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPR5 vcm prt vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPR6 vcm prt vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPR7 vcm prt vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPR8 vcm prt vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPR9 vcm prt vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPR10 vcm prt vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPR11 vcm prt vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPR12 vcm prt vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPR13 vcm prt vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPR14 vcm prt vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPR15 vcm prt vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPR16 vcm prt vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLMODEN vcm modet vcm 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ forty 1 um static switches
XLMODEP vcm modec vcm vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* WIRE LOADS
CWP1L p1l 0 30f
CWP2L p2l 0 30f
CWGAZ gaz 0 10f
CWGAZM gazm 0 10f
CWP1T p1t 0 30f
CWP1C p1c 0 30f
CWP1ET p1et 0 30f
CWP1EC p1ec 0 30f
CWP2T p2t 0 30f
CWP2C p2c 0 30f
CWP1BT p1bt 0 30f
CWP2BT p2bt 0 30f
CWPRT prt 0 30f
CWPRC prc 0 30f
CWPRET pret 0 30f
CWPREC prec 0 30f
CWMODET modet 0 30f
CWMODEC modec 0 30f

.control
set num_threads=1
save vdd p1l p2l gaz gazm lift xfb.gate xfbm.gate i(vina) i(vinb) i(vinma) i(vinmb) i(vsma) i(vsmb) i(vsmma) i(vsmmb)
+ i(vaza) i(vazb) i(vazma) i(vazmb) i(vazc) i(vazmc) i(vcma) i(vcmb) i(vcmma) i(vcmmb) i(vs2a) i(vs2b) i(vs2ma) i(vs2mb)
+ i(vfba) i(vfbb) i(vfbma) i(vfbmb) i(vprea) i(vpreb)
tran 50p 1400n 0 1n

* CHANNEL CURRENTS
* Half the difference of the two terminal currents cancels what each terminal sends into the gates.
let c_in = (i(vinb) - i(vina))/2
let c_inm = (i(vinmb) - i(vinma))/2
let c_sm1 = (i(vsmb) - i(vsma))/2
let c_sm1m = (i(vsmmb) - i(vsmma))/2
let c_az = (i(vazb) - i(vaza))/2
let c_azm = (i(vazmb) - i(vazma))/2
let c_smaz = (i(vazc) - i(vaza))/2
let c_smazm = (i(vazmc) - i(vazma))/2
let c_cm = (i(vcmb) - i(vcma))/2
let c_cmm = (i(vcmmb) - i(vcmma))/2
let c_sm2 = (i(vs2b) - i(vs2a))/2
let c_sm2m = (i(vs2mb) - i(vs2ma))/2
let c_fb = (i(vfbb) - i(vfba))/2
let c_fbm = (i(vfbmb) - i(vfbma))/2
let c_pre = (i(vpreb) - i(vprea))/2

* WINDOWS
* Outside its window a current is replaced by 1 A, so the least current is the window's.
let w_p1 = (time ge 480n) & (time le 840n)
let w_p1e = (time ge 480n) & (time le 790n)
let w_p2 = (time ge 980n) & (time le 1340n)
let w_plain = (time ge 905n) & (time le 945n)
let w_pre = (time ge 60n) & (time le 380n)

* FIGURES
* A least current under 1 nA is set to zero, so the division stops the run and an open switch prints
* no figure.
let least_in = vecmin(w_p1*c_in + (1-w_p1))
let least_inm = vecmin(w_p1*c_inm + (1-w_p1))
let least_az = vecmin(w_p1e*c_az + (1-w_p1e))
let least_azm = vecmin(w_p1e*c_azm + (1-w_p1e))
let least_cm = vecmin(w_p2*c_cm + (1-w_p2))
let least_cmm = vecmin(w_p2*c_cmm + (1-w_p2))
let least_fb = vecmin(w_p2*c_fb + (1-w_p2))
let least_fbm = vecmin(w_p2*c_fbm + (1-w_p2))
let least_plain = vecmin(w_plain*c_fb + (1-w_plain))
let least_plainm = vecmin(w_plain*c_fbm + (1-w_plain))
let least_sm1 = vecmin(w_p1*c_sm1 + (1-w_p1))
let least_sm1m = vecmin(w_p1*c_sm1m + (1-w_p1))
let least_sm2 = vecmin(w_p2*c_sm2 + (1-w_p2))
let least_sm2m = vecmin(w_p2*c_sm2m + (1-w_p2))
let least_smaz = vecmin(w_p1e*c_smaz + (1-w_p1e))
let least_smazm = vecmin(w_p1e*c_smazm + (1-w_p1e))
let least_pre = vecmin(w_pre*c_pre + (1-w_pre))
let least_in = (least_in lt least_inm)*least_in + (least_in ge least_inm)*least_inm
let least_az = (least_az lt least_azm)*least_az + (least_az ge least_azm)*least_azm
let least_cm = (least_cm lt least_cmm)*least_cm + (least_cm ge least_cmm)*least_cmm
let least_fb = (least_fb lt least_fbm)*least_fb + (least_fb ge least_fbm)*least_fbm
let least_plain = (least_plain lt least_plainm)*least_plain + (least_plain ge least_plainm)*least_plainm
let least_sm1 = (least_sm1 lt least_sm1m)*least_sm1 + (least_sm1 ge least_sm1m)*least_sm1m
let least_sm2 = (least_sm2 lt least_sm2m)*least_sm2 + (least_sm2 ge least_sm2m)*least_sm2m
let least_smaz = (least_smaz lt least_smazm)*least_smaz + (least_smaz ge least_smazm)*least_smazm
let least_sm = (least_smaz lt least_sm2)*least_smaz + (least_smaz ge least_sm2)*least_sm2
let least_in = (least_in ge 1n)*least_in
let least_az = (least_az ge 1n)*least_az
let least_cm = (least_cm ge 1n)*least_cm
let least_fb = (least_fb ge 1n)*least_fb
let least_plain = (least_plain ge 1n)*least_plain
let least_sm = (least_sm ge 1n)*least_sm
let least_sm1 = (least_sm1 ge 1n)*least_sm1
let least_pre = (least_pre ge 1n)*least_pre
let ron_in_ohm = 10m/least_in
let ron_az_ohm = 10m/least_az
let ron_cm_ohm = 10m/least_cm
let ron_fb_ohm = 10m/least_fb
let ron_fb_plain_ohm = 10m/least_plain
let ron_sm_ohm = 10m/least_sm
let ron_sm_plain_ohm = 10m/least_sm1
let ron_pre_ohm = 10m/least_pre
print ron_in_ohm ron_az_ohm ron_cm_ohm ron_fb_ohm ron_fb_plain_ohm ron_sm_ohm ron_sm_plain_ohm ron_pre_ohm

* LINE LEVELS
meas tran lift_p1_v find v(p1l) at=840n > /dev/null
meas tran gate_az_v find v(gaz) at=790n > /dev/null
meas tran lift_p2_v find v(p2l) at=1340n > /dev/null
meas tran pre_lift_v find v(lift) at=400n > /dev/null
let lift_p1_v = lift_p1_v - v(vdd)[0]
let gate_az_v = gate_az_v - 0.95
let lift_p2_v = lift_p2_v - v(vdd)[0]
print lift_p1_v lift_p2_v gate_az_v pre_lift_v
.endc
.end
