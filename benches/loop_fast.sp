goaz loop stability, fast mode, by double injection at the core outputs
.param vdd=1.8 vcm=0.9 iref=10u vin=0.25
.include ../spice/stage.spice
.include fixture.inc
.include holds.inc
.include phases/hold_fast.inc
* Gear's rule: with the trapezoidal rule and steps of up to 2 ns the held states rang at ff_cold
* (drift up to 1.83 mV, pin current up to 570 nA, clean-clone CI run of 62c2495 here) and the hold check
* refused them; with Gear's rule tt, ss_cold and ff_cold held within 0.45 mV and 9 nA (scratch copies).
.option method=gear
.csparam supply_level={vdd}
.csparam t_end={t_end}

* SUPPLY
vvdd vdd_source 0 dc {vdd}
rvdd vdd_source vdd 0.5

* INPUTS
vinp inp_source 0 dc {vcm+vin/2}
rinp inp_source inp 100
vinn inn_source 0 dc {vcm-vin/2}
rinn inn_source inn 100

xdut vdd 0 inp inn outp outn vcm iref p1 p1e p2 p1b p2b pr pre mode aop aon cmtc cmtg goaz_stage

.control
set phase_start = ( 0 0 0 0 0 $&supply_level $&supply_level $&supply_level )
set mode_offset = 0
set ac_stop = 3g
.include loop.inc
.endc
.end
