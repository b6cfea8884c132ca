drv_edges
* SUPPLY
VDD vdd 0 {vdd}
VDRV vdd vdd_drv 0
VMID mid 0 {vcm}

* PHASE INPUTS
* Ticks of 10 ns from 10 ns on. P2 starts high, so that the two samples from 15 ns to 415 ns hold two of every clock edge.
* PRE and MODE switch once in the two samples, which overstates their share of the current.
VP1 p1_src 0 pulse(0 {vdd} 9.9n 200p 200p 99.8n 200n)
VP1E p1e_src 0 pulse(0 {vdd} 9.9n 200p 200p 89.8n 200n)
VP2 p2_src 0 pulse({vdd} 0 9.9n 200p 200p 99.8n 200n)
VPR pr_src 0 pulse(0 {vdd} 9.9n 200p 200p 69.8n 200n)
VPRE pre_src 0 pulse(0 {vdd} 39.9n 200p 200p 199.8n 400n)
VMODE mode_src 0 pulse(0 {vdd} 49.9n 200p 200p 199.8n 400n)
RP1 p1_src p1 100
RP1E p1e_src p1e 100
RP2 p2_src p2 100
RPR pr_src pr 100
RPRE pre_src pre 100
RMODE mode_src mode 100

* DRIVER
XDRV vdd_drv 0 p1 p1e p2 pr pre mode p1t p1c p1et p1ec p2t p2c prt prc pret prec modet modec goaz_drv

* P1 LOAD
XLP1IN1 mid mid p1t p1c vdd 0 goaz_tg_in
XLP1IN2 mid mid p1t p1c vdd 0 goaz_tg_in
XLP1IN3 mid mid p1t p1c vdd 0 goaz_tg_in
XLP1IN4 mid mid p1t p1c vdd 0 goaz_tg_in
XLP1SM1 mid mid p1t p1c vdd 0 goaz_tg_sm
XLP1SM2 mid mid p1t p1c vdd 0 goaz_tg_sm
XLP1SM3 mid mid p1t p1c vdd 0 goaz_tg_sm
XLP1SM4 mid mid p1t p1c vdd 0 goaz_tg_sm
XLP1SM5 mid mid p1t p1c vdd 0 goaz_tg_sm
XLP1SM6 mid mid p1t p1c vdd 0 goaz_tg_sm
XLP1SM7 mid mid p1t p1c vdd 0 goaz_tg_sm
XLP1SM8 mid mid p1t p1c vdd 0 goaz_tg_sm

* P1E LOAD
XLP1EAZ1 mid mid p1et p1ec vdd 0 goaz_tg_az
XLP1EAZ2 mid mid p1et p1ec vdd 0 goaz_tg_az

* P2 LOAD
XLP2CM1 mid mid p2t p2c vdd 0 goaz_tg_cm
XLP2CM2 mid mid p2t p2c vdd 0 goaz_tg_cm
XLP2FB1 mid mid p2t p2c vdd 0 goaz_tg_fb
XLP2FB2 mid mid p2t p2c vdd 0 goaz_tg_fb
XLP2SM1 mid mid p2t p2c vdd 0 goaz_tg_sm
XLP2SM2 mid mid p2t p2c vdd 0 goaz_tg_sm
XLP2SM3 mid mid p2t p2c vdd 0 goaz_tg_sm
XLP2SM4 mid mid p2t p2c vdd 0 goaz_tg_sm
XLP2SM5 mid mid p2t p2c vdd 0 goaz_tg_sm
XLP2SM6 mid mid p2t p2c vdd 0 goaz_tg_sm
XLP2SM7 mid mid p2t p2c vdd 0 goaz_tg_sm
XLP2SM8 mid mid p2t p2c vdd 0 goaz_tg_sm

* PR LOAD
XLPRN1 mid prt mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRN2 mid prt mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRN3 mid prt mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRN4 mid prt mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRN5 mid prt mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRN6 mid prt mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRN7 mid prt mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRN8 mid prt mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRN9 mid prt mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRN10 mid prt mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRN11 mid prt mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRN12 mid prt mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRN13 mid prt mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRN14 mid prt mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRN15 mid prt mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRN16 mid prt mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRP1 mid prc mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRP2 mid prc mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRP3 mid prc mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRP4 mid prc mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRP5 mid prc mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRP6 mid prc mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRP7 mid prc mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRP8 mid prc mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRP9 mid prc mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRP10 mid prc mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRP11 mid prc mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRP12 mid prc mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRP13 mid prc mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRP14 mid prc mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRP15 mid prc mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPRP16 mid prc mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRE LOAD
XLPRESM1 mid mid pret prec vdd 0 goaz_tg_sm
XLPRESM2 mid mid pret prec vdd 0 goaz_tg_sm
XLPRESM3 mid mid pret prec vdd 0 goaz_tg_sm
XLPRESM4 mid mid pret prec vdd 0 goaz_tg_sm
XLPRESM5 mid mid pret prec vdd 0 goaz_tg_sm
XLPRESM6 mid mid pret prec vdd 0 goaz_tg_sm
XLPRESM7 mid mid pret prec vdd 0 goaz_tg_sm
XLPRESM8 mid mid pret prec vdd 0 goaz_tg_sm
XLPRESM9 mid mid pret prec vdd 0 goaz_tg_sm
XLPRESM10 mid mid pret prec vdd 0 goaz_tg_sm
XLPRESM11 mid mid pret prec vdd 0 goaz_tg_sm
XLPRESM12 mid mid pret prec vdd 0 goaz_tg_sm

* MODE LOAD
XLMODESM1 mid mid modet modec vdd 0 goaz_tg_sm
XLMODESM2 mid mid modet modec vdd 0 goaz_tg_sm
XLMODESM3 mid mid modet modec vdd 0 goaz_tg_sm
XLMODESM4 mid mid modet modec vdd 0 goaz_tg_sm
XLMODESM5 mid mid modet modec vdd 0 goaz_tg_sm
XLMODESM6 mid mid modet modec vdd 0 goaz_tg_sm
XLMODESM7 mid mid modet modec vdd 0 goaz_tg_sm
XLMODESM8 mid mid modet modec vdd 0 goaz_tg_sm

* WIRE LOADS
CWP1T p1t 0 30f
CWP1C p1c 0 30f
CWP1ET p1et 0 30f
CWP1EC p1ec 0 30f
CWP2T p2t 0 30f
CWP2C p2c 0 30f
CWPRT prt 0 30f
CWPRC prc 0 30f
CWPRET pret 0 30f
CWPREC prec 0 30f
CWMODET modet 0 30f
CWMODEC modec 0 30f

.control
set num_threads=1
save vdd_drv p1 p1e p2 pr pre mode p1t p1c p1et p1ec p2t p2c prt prc pret prec modet modec vdrv#branch
tran 2p 416n 0 10p

* LEVELS
let mid = 0.5*v(vdd_drv)[0]
let lo = 0.1*v(vdd_drv)[0]
let hi = 0.9*v(vdd_drv)[0]
let tw = 15n
let rise_worst = 0
let fall_worst = 0
let skew_worst = 0
let delay_worst = 0
let delay_least = 1

* EDGES PER PHASE
* The steps print nothing, so that the figures below are the only ones. A failed step leaves its vector undefined and stops the run.
foreach ph p1 p1e p2 pr pre mode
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

* FIGURES
let t_rise_ps = rise_worst*1e12
let t_fall_ps = fall_worst*1e12
let skew_ps = skew_worst*1e12
let delay_ps = delay_worst*1e12
let delay_spread_ps = (delay_worst - delay_least)*1e12
meas tran q_drv integ i(vdrv) from=15n to=415n > /dev/null
let idd_drv_ua = q_drv/400n*1e6
print t_rise_ps t_fall_ps skew_ps delay_ps delay_spread_ps idd_drv_ua
.endc
.end
