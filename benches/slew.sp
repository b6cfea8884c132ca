goaz slew rate with the nested block live and with it clamped
.param vdd=1.8 vcm=0.9 iref=10u vin=0.5 pr_hold=0
.include ../spice/stage.spice
.include fixture.inc
.include phases/settle_fast.inc
.param pr_low={vdd*pr_hold}
.csparam t_stop={t_p1_3+300n}
.csparam t_sample={t_p1_2}
.csparam t_sample_end={t_p1_3}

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
save outp outn p2 i(vvdd)

* NESTED BLOCK LIVE
tran 0.5n $&t_stop
let vod = v(outp)-v(outn)
let phase2 = v(p2)
wrdata slew_boost.dat vod phase2
meas tran idd_boost avg i(vvdd) from=$&t_sample to=$&t_sample_end
let idd_boost_ua = -1e6*idd_boost
echo "idd_boost_ua = $&idd_boost_ua"

* NESTED BLOCK CLAMPED
* PR stays closed, so every coupled gate sits at its replica level while the bias runs.
alterparam pr_hold=1
reset
tran 0.5n $&t_stop
let vod = v(outp)-v(outn)
let phase2 = v(p2)
wrdata slew_plain.dat vod phase2
meas tran idd_plain avg i(vvdd) from=$&t_sample to=$&t_sample_end
let idd_plain_ua = -1e6*idd_plain
echo "idd_plain_ua = $&idd_plain_ua"
.endc
.end
