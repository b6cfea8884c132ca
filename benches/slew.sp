goaz slew rate with the nested block live and with it clamped
.param vdd=1.8 vcm=0.9 iref=10u vin=0.5 pr_hold=0
.include ../spice/stage.spice
.include fixture.inc
.include phases/settle_fast.inc
.param pr_low={vdd*pr_hold}
.csparam t_end={t_end}

* SUPPLY
vvdd vdd_source 0 dc {vdd}
rvdd vdd_source vdd 0.5

* INPUT STEP
vinp inp_source 0 dc {vcm+vin/2}
rinp inp_source inp 100
vinn inn_source 0 dc {vcm-vin/2}
rinn inn_source inn 100

xdut vdd 0 inp inn outp outn vcm iref p1 p1e p2 p1b p2b pr pre mode outp outn cmt cmt goaz_stage

.control
set wr_singlescale
set wr_vecnames
save outp outn p2 i(vvdd) @m.xdut.xota.xnest.xmda.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xnest.xmdb.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xnest.xmea.msky130_fd_pr__nfet_01v8[id] @m.xdut.xota.xnest.xmeb.msky130_fd_pr__nfet_01v8[id]

* NESTED BLOCK LIVE
tran 0.1n 1.5u
let vod = v(outp)-v(outn)
let phase2 = v(p2)
wrdata slew_boost.dat vod phase2
meas tran idd_boost avg i(vvdd) from=1.0u to=1.2u
let idd_boost_ua = -1e6*idd_boost
echo "idd_boost_ua = $&idd_boost_ua"
let branches = abs(@m.xdut.xota.xnest.xmda.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xota.xnest.xmdb.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xota.xnest.xmea.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xota.xnest.xmeb.msky130_fd_pr__nfet_01v8[id])
let branch_a = abs(@m.xdut.xota.xnest.xmda.msky130_fd_pr__pfet_01v8[id])
meas tran nested_rest find branches at=1.29u
meas tran branch_a_peak max branch_a from=1.3u to=1.5u
let nested_ua = 1e6*nested_rest
let branch_peak_ua = 1e6*branch_a_peak
echo "nested_ua = $&nested_ua"
echo "branch_peak_ua = $&branch_peak_ua"

* NESTED BLOCK CLAMPED
* PR stays closed, so every coupled gate sits at its replica level while the bias runs.
alterparam pr_hold=1
reset
tran 0.1n 1.5u
let vod = v(outp)-v(outn)
let phase2 = v(p2)
wrdata slew_plain.dat vod phase2
meas tran idd_plain avg i(vvdd) from=1.0u to=1.2u
let idd_plain_ua = -1e6*idd_plain
echo "idd_plain_ua = $&idd_plain_ua"
.endc
.end
