goaz settling to 0.1 percent, fast mode
.param vdd=1.8 vcm=0.9 iref=10u vin=0.5
* Input common mode vcm+vic and source impedance rin of each input; signoff sim --at moves them
.param vic=0 rin=100
.include ../spice/stage.spice
.include fixture.inc
.include phases/settle_fast.inc
.csparam t_end={t_end}
.csparam t_phase2={t_p1_2+100n}
.csparam t_rest={t_p1_2+95n}
.csparam t_phase2_end={t_p1_2+190n}

* SUPPLY
vvdd vdd_source 0 dc {vdd}
rvdd vdd_source vdd 0.5

* INPUT STEP
vinp inp_source 0 dc {vcm+vic+vin/2}
rinp inp_source inp {rin}
vinn inn_source 0 dc {vcm+vic-vin/2}
rinn inn_source inn {rin}

xdut vdd 0 inp inn outp outn vcm iref p1 p1e p2 p1b p2b pr pre mode outp outn cmt cmt goaz_stage

.control
set wr_singlescale
set wr_vecnames
save outp outn p2 xdut.x1 xdut.x2
tran 0.5n $&t_end
let vod = v(outp)-v(outn)
let phase2 = v(p2)
let xcm = (v(xdut.x1)+v(xdut.x2))/2
wrdata settle.dat vod phase2
meas tran xcm_rest find xcm at=$&t_rest
meas tran xcm_low min xcm from=$&t_phase2 to=$&t_phase2_end
meas tran xcm_high max xcm from=$&t_phase2 to=$&t_phase2_end
let xcm_down = abs(xcm_low-xcm_rest)
let xcm_up = abs(xcm_high-xcm_rest)
let xcm_dev_mv = 1000*((xcm_up gt xcm_down)*xcm_up + (xcm_up le xcm_down)*xcm_down)
echo "xcm_dev_mv = $&xcm_dev_mv"
.endc
.end
