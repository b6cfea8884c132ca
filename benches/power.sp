goaz supply power in fast and slow mode
.param vdd=1.8 vcm=0.9 iref=10u vin=0.5
.include ../spice/stage.spice
.include fixture.inc
.include phases/power.inc
.csparam t_end={t_end}

* SUPPLY
vvdd vdd_source 0 dc {vdd}
rvdd vdd_source vdd 0.5

* INPUTS
vinp inp_source 0 dc {vcm+vin/2}
rinp inp_source inp 100
vinn inn_source 0 dc {vcm-vin/2}
rinn inn_source inn 100

xdut vdd 0 inp inn outp outn vcm iref p1 p1e p2 p1b p2b pr pre mode outp outn cmt cmt goaz_stage

.control
save vdd_source vdd i(vvdd)
tran 0.1n $&t_end
* Whole samples only: fast samples 3 to 6, slow samples 2 to 4.
* The IREF source hangs on the stage's own VDD node, so its current is counted too.
let p_supply = -v(vdd_source)*i(vvdd)
meas tran p_fast avg p_supply from=0.8u to=1.6u
meas tran p_slow avg p_supply from=2.6u to=5.6u
let p_fast_mw = 1000*p_fast
let p_slow_mw = 1000*p_slow
echo "p_fast_mw = $&p_fast_mw"
echo "p_slow_mw = $&p_slow_mw"
.endc
.end
