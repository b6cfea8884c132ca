bias_dc: goaz_bias levels, currents and recovery, fast and slow mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/bias.spice
.include ../../spice/tgate.spice

* SUPPLIES
Vddf vddf 0 {vdd}
Vdds vdds 0 {vdd}
Vddl vddl 0 {vdd}
Vddc vddc 0 {vdd}

* FAST MODE
Ireff vddf freff {iref}
Rreff vddf freff 10meg
Vmodef fmode0 0 {vdd}
Rmodef fmode0 fmode 100
Vmodebf fmodeb0 0 0
Rmodebf fmodeb0 fmodeb 100
Xf vddf 0 freff fmode fmodeb fvbn fvbp fvbpc fibnc goaz_bias
Vibf fibnc fstack 0
XLf1 fstack fstack fstackm 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLf2 fstackm fstackm 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XQf1 fsrc fvbp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XQf2 fdrn fvbpc fsrc vddl sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XQf3 fdrn fdrn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* SLOW MODE
Irefs vdds sreff {iref}
Rrefs vdds sreff 10meg
Vmodes smode0 0 0
Rmodes smode0 smode 100
Vmodebs smodeb0 0 {vdd}
Rmodebs smodeb0 smodeb 100
Xs vdds 0 sreff smode smodeb svbn svbp svbpc sibnc goaz_bias
Vibs sibnc sstack 0
XLs1 sstack sstack sstackm 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLs2 sstackm sstackm 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XQs1 ssrc svbp vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XQs2 sdrn svbpc ssrc vddl sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XQs3 sdrn sdrn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* COUPLED GATE LOADS
* Each replica node gets 1 pF of gates through a restore switch closed while PR is high. Between two PR
* pulses the far plate steps 0.3 V, so the gates come back 0.3 V off, positive and then negative.
Xgf1 fg1 fvbn fpr fprb vddc 0 goaz_tg_sm
Xgf2 fg2 fvbp fpr fprb vddc 0 goaz_tg_sm
Xgf3 fg3 fvbpc fpr fprb vddc 0 goaz_tg_sm
Cgf1 fg1 fkick 1p
Cgf2 fg2 fkick 1p
Cgf3 fg3 fkick 1p
Vprf fpr0 0 pulse({vdd} 0 70n 0.2n 0.2n 129.8n 200n)
Rprf fpr0 fpr 100
Vprbf fprb0 0 pulse(0 {vdd} 70n 0.2n 0.2n 129.8n 200n)
Rprbf fprb0 fprb 100
Vkickf fkick0 0 pwl(0 0 100n 0 100.2n 0.3 300n 0.3 300.2n 0)
Rkickf fkick0 fkick 100
Xgs1 sg1 svbn spr sprb vddc 0 goaz_tg_sm
Xgs2 sg2 svbp spr sprb vddc 0 goaz_tg_sm
Xgs3 sg3 svbpc spr sprb vddc 0 goaz_tg_sm
Cgs1 sg1 skick 1p
Cgs2 sg2 skick 1p
Cgs3 sg3 skick 1p
Vprs spr0 0 pulse({vdd} 0 350n 0.2n 0.2n 649.8n 1000n)
Rprs spr0 spr 100
Vprbs sprb0 0 pulse(0 {vdd} 350n 0.2n 0.2n 649.8n 1000n)
Rprbs sprb0 sprb 100
Vkicks skick0 0 pwl(0 0 500n 0 500.2n 0.3 1500n 0.3 1500.2n 0)
Rkicks skick0 skick 100

* IBNC COMPLIANCE
* The pin is swept from 0 to VDD - 0.4 V through a unit sweep scaled by a VCVS.
Irefcf vddc creff {iref}
Rrefcf vddc creff 10meg
Xcf vddc 0 creff fmode fmodeb cvbn cvbp cvbpc cibnc goaz_bias
Vpincf cibnc cpin 0
Irefcs vddc dreff {iref}
Rrefcs vddc dreff 10meg
Xcs vddc 0 dreff smode smodeb dvbn dvbp dvbpc dibnc goaz_bias
Vpincs dibnc dpin 0
Vunit unit 0 0
Epin cpin 0 unit 0 {vdd-0.4}
Epins dpin 0 unit 0 {vdd-0.4}

.control
set num_threads=1
save v(fvbn) v(fvbp) v(fvbpc) v(svbn) v(svbp) v(svbpc) v(fg1) v(fg2) v(fg3) v(sg1) v(sg2) v(sg3) v(vddl) v(fsrc) v(ssrc) v(fibnc) v(sibnc)
save i(vibf) i(vibs) i(vddf) i(vdds) i(vpincf) i(vpincs)

* LEVELS AND CURRENTS
op
let vbn_fast = v(fvbn)
let vbp_fast = v(fvbp)
let vbpc_fast = v(fvbpc)
let vsd_src_fast = v(vddl) - v(fsrc)
let ibnc_fast_ua = i(vibf) * 1e6
let idd_fast_ua = -i(vddf) * 1e6
let vbn_slow = v(svbn)
let vbp_slow = v(svbp)
let vbpc_slow = v(svbpc)
let vsd_src_slow = v(vddl) - v(ssrc)
let ibnc_slow_ua = i(vibs) * 1e6
let idd_slow_ua = -i(vdds) * 1e6
let vibnc_fast = v(fibnc)
let vibnc_slow = v(sibnc)
echo "vbn_fast = $&vbn_fast"
echo "vbp_fast = $&vbp_fast"
echo "vbpc_fast = $&vbpc_fast"
echo "vsd_src_fast = $&vsd_src_fast"
echo "ibnc_fast_ua = $&ibnc_fast_ua"
echo "idd_fast_ua = $&idd_fast_ua"
echo "vbn_slow = $&vbn_slow"
echo "vbp_slow = $&vbp_slow"
echo "vbpc_slow = $&vbpc_slow"
echo "vsd_src_slow = $&vsd_src_slow"
echo "ibnc_slow_ua = $&ibnc_slow_ua"
echo "idd_slow_ua = $&idd_slow_ua"
echo "v_ibnc_pin_fast = $&vibnc_fast"
echo "v_ibnc_pin_slow = $&vibnc_slow"

* IBNC OVER ITS PIN RANGE
* Mean current and its spread over pins from 0 to VDD - 0.4 V.
dc Vunit 0 1 0.02
let icf = i(vpincf)
let ics = i(vpincs)
let ibnc_span_fast_pct = 100 * (vecmax(icf) - vecmin(icf)) / mean(icf)
let ibnc_span_slow_pct = 100 * (vecmax(ics) - vecmin(ics)) / mean(ics)
let ibnc_range_fast_ua = 1e6 * mean(icf)
let ibnc_range_slow_ua = 1e6 * mean(ics)
echo "ibnc_range_fast_ua = $&ibnc_range_fast_ua"
echo "ibnc_range_slow_ua = $&ibnc_range_slow_ua"
echo "ibnc_span_fast_pct = $&ibnc_span_fast_pct"
echo "ibnc_span_slow_pct = $&ibnc_span_slow_pct"

* RECOVERY
* A node has recovered at the last time in its sample at which it is more than 1 mV from its level
* before the kick. Both polarities are measured and the worse is printed.
tran 0.1n 3u
let tf1 = (time ge 200n) * (time lt 400n)
let tf2 = (time ge 400n) * (time lt 600n)
let ts1 = (time ge 1000n) * (time lt 2000n)
let ts2 = (time ge 2000n) * (time lt 3000n)
foreach node fvbn fvbp fvbpc svbn svbp svbpc
  let ref = v($node)[0]
  let bad = abs(v($node) - ref) gt 1m
  let t1 = vecmax(bad * tf1 * (time - 200n))
  let t2 = vecmax(bad * tf2 * (time - 400n))
  let u1 = vecmax(bad * ts1 * (time - 1000n))
  let u2 = vecmax(bad * ts2 * (time - 2000n))
  let rec_fast_$node = 1e9 * ((t1 gt t2) * t1 + (t1 le t2) * t2)
  let rec_slow_$node = 1e9 * ((u1 gt u2) * u1 + (u1 le u2) * u2)
end
let t_rec_vbn_ns = rec_fast_fvbn
let t_rec_vbp_ns = rec_fast_fvbp
let t_rec_vbpc_ns = rec_fast_fvbpc
let t_rec_vbn_slow_ns = rec_slow_svbn
let t_rec_vbp_slow_ns = rec_slow_svbp
let t_rec_vbpc_slow_ns = rec_slow_svbpc
echo "t_rec_vbn_ns = $&t_rec_vbn_ns"
echo "t_rec_vbp_ns = $&t_rec_vbp_ns"
echo "t_rec_vbpc_ns = $&t_rec_vbpc_ns"
echo "t_rec_vbn_slow_ns = $&t_rec_vbn_slow_ns"
echo "t_rec_vbp_slow_ns = $&t_rec_vbp_slow_ns"
echo "t_rec_vbpc_slow_ns = $&t_rec_vbpc_slow_ns"

* RESTORE ERROR
* What the coupled gates keep when PR falls: the gate voltage over the last ns before the edge against
* the level before the kick, worse polarity.
let wf1 = (time ge 268n) * (time lt 269n)
let wf2 = (time ge 468n) * (time lt 469n)
let ws1 = (time ge 1348n) * (time lt 1349n)
let ws2 = (time ge 2348n) * (time lt 2349n)
let e1 = abs(mean(v(fg1) * wf1) / mean(wf1) - v(fvbn)[0])
let e2 = abs(mean(v(fg1) * wf2) / mean(wf2) - v(fvbn)[0])
let err_pr_vbn_mv = 1e3 * ((e1 gt e2) * e1 + (e1 le e2) * e2)
let e1 = abs(mean(v(fg2) * wf1) / mean(wf1) - v(fvbp)[0])
let e2 = abs(mean(v(fg2) * wf2) / mean(wf2) - v(fvbp)[0])
let err_pr_vbp_mv = 1e3 * ((e1 gt e2) * e1 + (e1 le e2) * e2)
let e1 = abs(mean(v(fg3) * wf1) / mean(wf1) - v(fvbpc)[0])
let e2 = abs(mean(v(fg3) * wf2) / mean(wf2) - v(fvbpc)[0])
let err_pr_vbpc_mv = 1e3 * ((e1 gt e2) * e1 + (e1 le e2) * e2)
let e1 = abs(mean(v(sg1) * ws1) / mean(ws1) - v(svbn)[0])
let e2 = abs(mean(v(sg1) * ws2) / mean(ws2) - v(svbn)[0])
let err_pr_vbn_slow_mv = 1e3 * ((e1 gt e2) * e1 + (e1 le e2) * e2)
let e1 = abs(mean(v(sg2) * ws1) / mean(ws1) - v(svbp)[0])
let e2 = abs(mean(v(sg2) * ws2) / mean(ws2) - v(svbp)[0])
let err_pr_vbp_slow_mv = 1e3 * ((e1 gt e2) * e1 + (e1 le e2) * e2)
let e1 = abs(mean(v(sg3) * ws1) / mean(ws1) - v(svbpc)[0])
let e2 = abs(mean(v(sg3) * ws2) / mean(ws2) - v(svbpc)[0])
let err_pr_vbpc_slow_mv = 1e3 * ((e1 gt e2) * e1 + (e1 le e2) * e2)
echo "err_pr_vbn_mv = $&err_pr_vbn_mv"
echo "err_pr_vbp_mv = $&err_pr_vbp_mv"
echo "err_pr_vbpc_mv = $&err_pr_vbpc_mv"
echo "err_pr_vbn_slow_mv = $&err_pr_vbn_slow_mv"
echo "err_pr_vbp_slow_mv = $&err_pr_vbp_slow_mv"
echo "err_pr_vbpc_slow_mv = $&err_pr_vbpc_slow_mv"
.endc
.end
