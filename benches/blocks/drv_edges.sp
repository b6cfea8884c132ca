drv_edges
* SUPPLIES
* The drivers, the boosters with the bootstrapped switches, and the rest have their own sources, so
* each current is read apart.
VDD vdd 0 {vdd}
VDRV vdd vdd_drv 0
VBST vdd vdd_bst 0
VVCM vcm_source 0 {vcm}
RVCM vcm_source vcm 50
VVBN vbn 0 0.62

* PHASES
* Reset to 400 ns, two fast samples of 200 ns, then MODE falls and two slow samples of 1 us follow.
VP1 p1_source 0 pwl(0 0 400n 0 400.2n {vdd} 490n {vdd} 490.2n 0 600n 0 600.2n {vdd} 690n {vdd} 690.2n 0
+ 800n 0 800.2n {vdd} 1250n {vdd} 1250.2n 0 1800n 0 1800.2n {vdd} 2250n {vdd} 2250.2n 0)
VP1E p1e_source 0 pwl(0 0 400n 0 400.2n {vdd} 480n {vdd} 480.2n 0 600n 0 600.2n {vdd} 680n {vdd} 680.2n 0
+ 800n 0 800.2n {vdd} 1200n {vdd} 1200.2n 0 1800n 0 1800.2n {vdd} 2200n {vdd} 2200.2n 0)
VP2 p2_source 0 pwl(0 0 500n 0 500.2n {vdd} 590n {vdd} 590.2n 0 700n 0 700.2n {vdd} 790n {vdd} 790.2n 0
+ 1300n 0 1300.2n {vdd} 1750n {vdd} 1750.2n 0 2300n 0 2300.2n {vdd} 2750n {vdd} 2750.2n 0)
VP1B p1b_source 0 pwl(0 0 410n 0 410.2n {vdd} 490n {vdd} 490.2n 0 610n 0 610.2n {vdd} 690n {vdd} 690.2n 0
+ 850n 0 850.2n {vdd} 1250n {vdd} 1250.2n 0 1850n 0 1850.2n {vdd} 2250n {vdd} 2250.2n 0)
VP2B p2b_source 0 pwl(0 0 510n 0 510.2n {vdd} 590n {vdd} 590.2n 0 710n 0 710.2n {vdd} 790n {vdd} 790.2n 0
+ 1350n 0 1350.2n {vdd} 1750n {vdd} 1750.2n 0 2350n 0 2350.2n {vdd} 2750n {vdd} 2750.2n 0)
VPR pr_source 0 pwl(0 {vdd} 460n {vdd} 460.2n 0 600n 0 600.2n {vdd} 660n {vdd} 660.2n 0
+ 800n 0 800.2n {vdd} 1100n {vdd} 1100.2n 0 1800n 0 1800.2n {vdd} 2100n {vdd} 2100.2n 0)
VPRE pre_source 0 pwl(0 {vdd} 400n {vdd} 400.2n 0)
VMODE mode_source 0 pwl(0 {vdd} 800n {vdd} 800.2n 0)
RP1 p1_source p1 100
RP1E p1e_source p1e 100
RP2 p2_source p2 100
RP1B p1b_source p1b 100
RP2B p2b_source p2b 100
RPR pr_source pr 100
RPRE pre_source pre 100
RMODE mode_source mode 100

* DRIVERS AND BOOSTERS
XDRV vdd_drv 0 p1 p1e p2 p1b p2b pr pre mode p1t p1c p1et p1ec p2t p2c p1bt p2bt prt prc pret prec modet modec goaz_drv
XBP1 p1l p1t p1c p1bt vcm vdd_bst 0 goaz_boost
XBP2 p2l p2t p2c p2bt vcm vdd_bst 0 goaz_boost

* P1 LOADS
XLIN1 vcm vcm p1l p1c vdd 0 goaz_tg_in
XLIN2 vcm vcm p1l p1c vdd 0 goaz_tg_in
XLIN3 vcm vcm p1l p1c vdd 0 goaz_tg_in
XLIN4 vcm vcm p1l p1c vdd 0 goaz_tg_in
XLSM11 vbn vbn p1t p1c vdd 0 goaz_tg_sm
XLSM12 vbn vbn p1t p1c vdd 0 goaz_tg_sm
XLSM13 vbn vbn p1t p1c vdd 0 goaz_tg_sm
XLSM14 vbn vbn p1t p1c vdd 0 goaz_tg_sm
XLSM15 vbn vbn p1t p1c vdd 0 goaz_tg_sm
XLSM16 vbn vbn p1t p1c vdd 0 goaz_tg_sm

* P1E LOADS
XLAZ1 vcm vcm p1et p1ec p1bt gaz1 vdd_bst 0 goaz_tg_az
XLAZ2 vcm vcm p1et p1ec p1bt gaz2 vdd_bst 0 goaz_tg_az
XLSMAZ1 vcm vcm gaz1 p1ec vdd 0 goaz_tg_sm
XLSMAZ2 vcm vcm gaz2 p1ec vdd 0 goaz_tg_sm

* P2 LOADS
XLCM1 vcm vcm p2l p2c vdd 0 goaz_tg_cm
XLCM2 vcm vcm p2l p2c vdd 0 goaz_tg_cm
XLFB1 vcm vcm p2t p2c p2bt vdd_bst 0 goaz_tg_fb
XLFB2 vcm vcm p2t p2c p2bt vdd_bst 0 goaz_tg_fb
XLSM21 vcm vcm p2l p2c vdd 0 goaz_tg_sm
XLSM22 vcm vcm p2l p2c vdd 0 goaz_tg_sm
XLSM23 vbn vbn p2l p2c vdd 0 goaz_tg_sm
XLSM24 vbn vbn p2l p2c vdd 0 goaz_tg_sm
XLSM25 vbn vbn p2l p2c vdd 0 goaz_tg_sm
XLSM26 vbn vbn p2l p2c vdd 0 goaz_tg_sm
XLSM27 vbn vbn p2l p2c vdd 0 goaz_tg_sm
XLSM28 vbn vbn p2l p2c vdd 0 goaz_tg_sm

* PRESET LOADS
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
XLPRE11 vcm vcm pret prec vdd 0 goaz_tg_pre
XLPRE12 vcm vcm pret prec vdd 0 goaz_tg_pre

* RESTORE AND MODE LOADS
XLPR vcm prt vcm 0 sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ sixteen 2 um restore gates
XLMODEN vcm modet vcm 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ forty 1 um static switches
XLMODEP vcm modec vcm vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* WIRE LOADS
CWP1L p1l 0 30f
CWP2L p2l 0 30f
CWGAZ1 gaz1 0 10f
CWGAZ2 gaz2 0 10f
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

.option method=gear

.control
set num_threads=1
save vdd p1 p1e p2 p1b p2b pr pre mode p1t p1c p1et p1ec p2t p2c p1bt p2bt prt prc pret prec modet modec
+ vdrv#branch vbst#branch vvcm#branch
tran 20p 2800n 0 200p

* LEVELS
let mid = 0.5*v(vdd)[0]
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
let rise_worst = 0
let fall_worst = 0
let skew_worst = 0
let delay_worst = 0
let delay_least = 1

* EDGES OF THE COMPLEMENTARY DRIVES
* Every step prints nothing, so the figures below are the only ones. A failed measure leaves its
* vector undefined and stops the run. Edges are read in the second fast sample, from 595 ns.
let tw = 595n
foreach ph p1 p1e p2 pr
  meas tran in_up_{$ph} when v({$ph})=$&mid rise=1 td=$&tw > /dev/null
  meas tran in_dn_{$ph} when v({$ph})=$&mid fall=1 td=$&tw > /dev/null
  meas tran t_up_{$ph} when v({$ph}t)=$&mid rise=1 td=$&tw > /dev/null
  meas tran t_dn_{$ph} when v({$ph}t)=$&mid fall=1 td=$&tw > /dev/null
  meas tran c_up_{$ph} when v({$ph}c)=$&mid rise=1 td=$&tw > /dev/null
  meas tran c_dn_{$ph} when v({$ph}c)=$&mid fall=1 td=$&tw > /dev/null
  meas tran t_tr_{$ph} trig v({$ph}t) val=$&lo rise=1 td=$&tw targ v({$ph}t) val=$&hi rise=1 td=$&tw > /dev/null
  meas tran t_tf_{$ph} trig v({$ph}t) val=$&hi fall=1 td=$&tw targ v({$ph}t) val=$&lo fall=1 td=$&tw > /dev/null
  meas tran c_tr_{$ph} trig v({$ph}c) val=$&lo rise=1 td=$&tw targ v({$ph}c) val=$&hi rise=1 td=$&tw > /dev/null
  meas tran c_tf_{$ph} trig v({$ph}c) val=$&hi fall=1 td=$&tw targ v({$ph}c) val=$&lo fall=1 td=$&tw > /dev/null

  let rise = (t_tr_{$ph} gt c_tr_{$ph})*t_tr_{$ph} + (t_tr_{$ph} le c_tr_{$ph})*c_tr_{$ph}
  let fall = (t_tf_{$ph} gt c_tf_{$ph})*t_tf_{$ph} + (t_tf_{$ph} le c_tf_{$ph})*c_tf_{$ph}
  let skew_up = abs(t_up_{$ph} - c_dn_{$ph})
  let skew_dn = abs(t_dn_{$ph} - c_up_{$ph})
  let skew = (skew_up gt skew_dn)*skew_up + (skew_up le skew_dn)*skew_dn
  let delays = vector(4)
  let delays[0] = t_up_{$ph} - in_up_{$ph}
  let delays[1] = c_dn_{$ph} - in_up_{$ph}
  let delays[2] = t_dn_{$ph} - in_dn_{$ph}
  let delays[3] = c_up_{$ph} - in_dn_{$ph}
  echo $ph rise $&rise fall $&fall skew $&skew delays $&delays

  let rise_worst = (rise gt rise_worst)*rise + (rise le rise_worst)*rise_worst
  let fall_worst = (fall gt fall_worst)*fall + (fall le fall_worst)*fall_worst
  let skew_worst = (skew gt skew_worst)*skew + (skew le skew_worst)*skew_worst
  let delay_worst = (vecmax(delays) gt delay_worst)*vecmax(delays) + (vecmax(delays) le delay_worst)*delay_worst
  let delay_least = (vecmin(delays) lt delay_least)*vecmin(delays) + (vecmin(delays) ge delay_least)*delay_least
end

* EDGES OF THE BOOST DRIVES
foreach ph p1b p2b
  meas tran in_up_{$ph} when v({$ph})=$&mid rise=1 td=$&tw > /dev/null
  meas tran in_dn_{$ph} when v({$ph})=$&mid fall=1 td=$&tw > /dev/null
  meas tran t_up_{$ph} when v({$ph}t)=$&mid rise=1 td=$&tw > /dev/null
  meas tran t_dn_{$ph} when v({$ph}t)=$&mid fall=1 td=$&tw > /dev/null
  meas tran t_tr_{$ph} trig v({$ph}t) val=$&lo rise=1 td=$&tw targ v({$ph}t) val=$&hi rise=1 td=$&tw > /dev/null
  meas tran t_tf_{$ph} trig v({$ph}t) val=$&hi fall=1 td=$&tw targ v({$ph}t) val=$&lo fall=1 td=$&tw > /dev/null
  let rise_worst = (t_tr_{$ph} gt rise_worst)*t_tr_{$ph} + (t_tr_{$ph} le rise_worst)*rise_worst
  let fall_worst = (t_tf_{$ph} gt fall_worst)*t_tf_{$ph} + (t_tf_{$ph} le fall_worst)*fall_worst
  let delays = vector(2)
  let delays[0] = t_up_{$ph} - in_up_{$ph}
  let delays[1] = t_dn_{$ph} - in_dn_{$ph}
  let rise = t_tr_{$ph}
  let fall = t_tf_{$ph}
  echo $ph rise $&rise fall $&fall delays $&delays
  let delay_worst = (vecmax(delays) gt delay_worst)*vecmax(delays) + (vecmax(delays) le delay_worst)*delay_worst
  let delay_least = (vecmin(delays) lt delay_least)*vecmin(delays) + (vecmin(delays) ge delay_least)*delay_least
end

* FIGURES
* A fast sample runs from 600 ns to 800 ns and a slow one from 1800 ns to 2800 ns. PRE and MODE
* switch outside both.
let t_rise_ps = rise_worst*1e12
let t_fall_ps = fall_worst*1e12
let skew_ps = skew_worst*1e12
let delay_ps = delay_worst*1e12
let delay_spread_ps = (delay_worst - delay_least)*1e12
meas tran q_drv_fast integ i(vdrv) from=600n to=800n > /dev/null
meas tran q_bst_fast integ i(vbst) from=600n to=800n > /dev/null
meas tran q_vcm_fast integ i(vvcm) from=600n to=800n > /dev/null
meas tran q_drv_slow integ i(vdrv) from=1800n to=2800n > /dev/null
meas tran q_bst_slow integ i(vbst) from=1800n to=2800n > /dev/null
meas tran q_vcm_slow integ i(vvcm) from=1800n to=2800n > /dev/null
let idd_drv_fast_ua = q_drv_fast/200n*1e6
let idd_boost_fast_ua = q_bst_fast/200n*1e6
let ivcm_fast_ua = -q_vcm_fast/200n*1e6
let idd_drv_slow_ua = q_drv_slow/1u*1e6
let idd_boost_slow_ua = q_bst_slow/1u*1e6
let ivcm_slow_ua = -q_vcm_slow/1u*1e6
print t_rise_ps t_fall_ps skew_ps delay_ps delay_spread_ps
print idd_drv_fast_ua idd_boost_fast_ua ivcm_fast_ua idd_drv_slow_ua idd_boost_slow_ua ivcm_slow_ua
.endc
.end
