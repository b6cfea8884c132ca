goaz op-amp DC gain in place, held in P2 at three output levels in both modes
.param vdd=1.8 vcm=0.9 iref=10u vin=0
.include ../spice/stage.spice
.include ../spice/bias.spice
.include ../spice/cmfb.spice
.include ../spice/tgate.spice
.include ../spice/drv.spice
.include fixture.inc
.include holds.inc
.include phases/gain_hold.inc
* Gear's rule: with the trapezoidal rule and steps of up to 2 ns the held P2 state rang at ff_cold and
* tt (drift up to 1.83 mV, pin current up to 580 nA, clean-clone CI run of 62c2495 here), and the hold
* check refused it; with Gear's rule the same corners held within 0.23 mV and 7.1 nA (scratch copies).
.option method=gear
.csparam supply_level={vdd}
.csparam t_end_fast={t_end_fast}
.csparam t_end_slow={t_end_slow}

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
* Both modes, and differential inputs for held outputs of -0.5, 0 and +0.5 V.
foreach fast 1 0
  if $fast
    alterparam sel_fast=1
    alterparam sel_slow=0
    set mode_level = $&supply_level
    set stop_time = $&t_end_fast
  else
    alterparam sel_fast=0
    alterparam sel_slow=1
    set mode_level = 0
    set stop_time = $&t_end_slow
  end
  set phase_start = ( 0 0 0 0 0 $&supply_level $&supply_level $mode_level )
  alterparam dc_mode=$mode_level
  foreach level -0.25 0 0.25
    alterparam vin=$level

    * CLOCKED RUN INTO P2
    * The third sample stops at tick 15 and P2 stays closed for 1 us (the same in slow mode). Steps of up
    * to 2 ns with Gear's rule read the six gains at tt, ss_hot and ff_cold within 0.08 dB of trapezoidal
    * steps of up to 0.5 ns, in 60% of the time at ff_cold; with trapezoidal steps of up to 5 ns in slow
    * mode the held state failed the hold check.
    let index_now = 6 - $fast
    set hold_index = $&index_now
    reset
    tran 0.5n $stop_time 0 2n
    set tran_stop = $stop_time
.include hold_pin.inc

    * GAIN FROM THE CORE'S OWN INPUT
    alter vinjp ac = 0.5
    alter vinjn ac = -0.5
    ac lin 1 100 100
    let a = (v(aop)-v(aon))/(v(xdut.tn)-v(xdut.tp))
    let dc_gain_db = db(a)
    if $gap_ok
      echo "dc_gain_db = $&dc_gain_db"
    else
      echo "note: operating point is $gap_mv mV from the transient, so the gain is not a figure"
      echo "dc_gain_db = nan"
    end

.include hold_release.inc
  end
end
.endc
.end
