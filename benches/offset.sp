goaz input-referred offset after auto-zero, fast mode
.param vdd=1.8 vcm=0.9 iref=10u
* Input common mode vcm+vic and source impedance rin of each input; signoff sim --at moves them
.param vic=0 rin=100
.include ../spice/stage.spice
.include fixture.inc
.include phases/run_fast.inc
.csparam t_end={t_end}
.csparam t_read={t_p1_5+185n}
.csparam t_read_prev={t_p1_4+185n}

* SUPPLY
vvdd vdd_source 0 dc {vdd}
rvdd vdd_source vdd 0.5

* INPUTS AT THE SAME LEVEL
vinp inp_source 0 dc {vcm+vic}
rinp inp_source inp {rin}
vinn inn_source 0 dc {vcm+vic}
rinn inn_source inn {rin}

xdut vdd 0 inp inn outp outn vcm iref p1 p1e p2 p1b p2b pr pre mode outp outn cmt cmt goaz_stage

.control
save outp outn
tran 0.5n $&t_end
let vod = v(outp)-v(outn)
meas tran vout find vod at=$&t_read
let vos_mv = 1000*abs(vout)/2
echo "vos_mv = $&vos_mv"
meas tran vout_prev find vod at=$&t_read_prev
let drift_uv = 1e6*abs(vout-vout_prev)/2
echo "drift_uv = $&drift_uv"
.endc
.end
