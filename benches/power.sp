goaz supply power in fast and slow mode
.param vdd=1.8 vcm=0.9 iref=10u vin=0.5
.include ../spice/stage.spice
.include fixture.inc
.include phases/power.inc
.csparam t_end={t_end}
.csparam t_fast_from={t_p1_2} t_fast_to={t_p1_4} t_slow_from={t_p1_5}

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
tran 0.5n $&t_end
* Whole samples only: fast samples 2 and 3, slow samples 2 and 3.
* The IREF source hangs on the stage's own VDD node, so its current is counted too.
let p_supply = -v(vdd_source)*i(vvdd)
meas tran p_fast avg p_supply from=$&t_fast_from to=$&t_fast_to
meas tran p_slow avg p_supply from=$&t_slow_from to=$&t_end
let p_fast_mw = 1000*p_fast
let p_slow_mw = 1000*p_slow
echo "p_fast_mw = $&p_fast_mw"
echo "p_slow_mw = $&p_slow_mw"
.endc
.end
