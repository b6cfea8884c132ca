goaz recovery from an over-range sample, fast mode, no reset
.param vdd=1.8 vcm=0.9 iref=10u
.include ../spice/stage.spice
.include fixture.inc
.include phases/recovery.inc
.csparam t_end={t_end}

* SUPPLY
vvdd vdd_source 0 dc {vdd}
rvdd vdd_source vdd 0.5

* INPUTS
rinp inp_source inp 100
rinn inn_source inn 100

xdut vdd 0 inp inn outp outn vcm iref p1 p1e p2 p1b p2b pr pre mode outp outn cmt cmt goaz_stage

.control
set wr_singlescale
set wr_vecnames
save outp outn inp inn p1e p2
tran 0.5n $&t_end
let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
let phase2 = v(p2)
let sampling = v(p1e)
wrdata recovery.dat vod vid phase2 sampling
.endc
.end
