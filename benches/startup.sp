goaz start-up from a supply ramp, recovery after a mode change, and start-up after a short reset
.param vdd=1.8 vcm=0.9 iref=10u vin=0.5
.include ../spice/stage.spice
.include fixture.inc
.include phases/startup.inc
.csparam t_end_fast={t_end_fast}
.csparam t_end_slow={t_end_slow}
.csparam t_end_short={t_end_short}

* SUPPLY RAMP
vvdd vdd_source 0 dc 0 pwl(0 0 0.5u {vdd})
rvdd vdd_source vdd 0.5

* INPUTS
vinp inp_source 0 dc {vcm+vin/2}
rinp inp_source inp 100
vinn inn_source 0 dc {vcm-vin/2}
rinn inn_source inn 100

xdut vdd 0 inp inn outp outn vcm iref p1 p1e p2 p1b p2b pr pre mode outp outn cmt cmt goaz_stage

.control
set wr_singlescale
set wr_vecnames
save outp outn inp inn p2 vdd mode

* FAST MODE FIRST
* Every node starts at 0 V.
* Steps of up to 2 ns in all three runs read the same three start-up times at ss_hot as steps of up to
* 0.5 ns, to 10 ps, in 55% of the time, and so did steps of up to 5 ns in the slow and short runs. The
* slow run takes 5 ns, the others 2 ns.
tran 0.5n $&t_end_fast 0 2n uic
let vod = v(outp)-v(outn)
let phase2 = v(p2)
let supply = v(vdd)
let modeline = v(mode)
let vid = v(inp)-v(inn)
wrdata startup_fast.dat vod phase2 supply modeline vid

* SLOW MODE FIRST
alterparam sel_fast=0
alterparam sel_slow=1
alterparam sel_short=0
reset
tran 0.5n $&t_end_slow 0 5n uic
let vod = v(outp)-v(outn)
let phase2 = v(p2)
let supply = v(vdd)
let modeline = v(mode)
let vid = v(inp)-v(inn)
wrdata startup_slow.dat vod phase2 supply modeline vid

* RESET SHORTER THAN A SAMPLE
* PRE lasts 100 ns and ends during the supply ramp, so the stage starts almost without a reset.
alterparam sel_slow=0
alterparam sel_short=1
reset
tran 0.5n $&t_end_short 0 2n uic
let vod = v(outp)-v(outn)
let phase2 = v(p2)
let supply = v(vdd)
let vid = v(inp)-v(inn)
wrdata startup_short.dat vod phase2 supply vid
.endc
.end
