goaz input-referred offset after auto-zero, fast and slow mode
.param vdd=1.8 vcm=0.9 iref=10u
* Input common mode vcm+vic and source impedance rin of each input; signoff sim --at moves them
.param vic=0 rin=100
.include ../spice/stage.spice
.include phases/offset.inc
.csparam t_end_fast={t_end_fast}
.csparam t_read_fast={t_p1_fast_5+185n}
.csparam t_read_prev={t_p1_fast_4+185n}
.csparam t_read_slow={t_p1_slow_3+945n}
.csparam t_stop_slow={t_p1_slow_3+950n}

* KLU, set for every deck in the configuration, took 42 Newton iterations a time point in the slow run
* and 24 minutes for one ff_cold sample; the sparse solver took 4 and 82 seconds. This deck keeps the
* sparse solver.
.option sparse

* PHASE DRIVERS
* Each phase pin is driven by a sky130_fd_sc_hd__buf_2 on a supply of its own, as the phase generator's
* cells will drive them. Each kit device ahead of another moves the mismatch draws of those after it, so
* these eight cells are the deck's first kit devices, in this order, and the stage follows them.
vlogic vlogic 0 dc {vdd}
xbp1 p1 0 0 vlogic vlogic p1_pin sky130_fd_sc_hd__buf_2
xbp1e p1e 0 0 vlogic vlogic p1e_pin sky130_fd_sc_hd__buf_2
xbp2 p2 0 0 vlogic vlogic p2_pin sky130_fd_sc_hd__buf_2
xbp1b p1b 0 0 vlogic vlogic p1b_pin sky130_fd_sc_hd__buf_2
xbp2b p2b 0 0 vlogic vlogic p2b_pin sky130_fd_sc_hd__buf_2
xbpr pr 0 0 vlogic vlogic pr_pin sky130_fd_sc_hd__buf_2
xbpre pre 0 0 vlogic vlogic pre_pin sky130_fd_sc_hd__buf_2
xbmode mode 0 0 vlogic vlogic mode_pin sky130_fd_sc_hd__buf_2

xdut vdd 0 inp inn outp outn vcm iref p1_pin p1e_pin p2_pin p1b_pin p2b_pin pr_pin pre_pin mode_pin outp outn
+ cmt cmt goaz_stage

* SUPPLY
vvdd vdd_source 0 dc {vdd}
rvdd vdd_source vdd 0.5

* INPUTS AT THE SAME LEVEL
vinp inp_source 0 dc {vcm+vic}
rinp inp_source inp {rin}
vinn inn_source 0 dc {vcm+vic}
rinn inn_source inn {rin}

* REFERENCES AND LOADS
* As in fixture.inc, but after the stage, so that the loads' MIM capacitors move no draw of the stage.
vvcm vcm_source 0 dc {vcm}
rvcm vcm_source vcm 50
iiref vdd iref dc {iref}
riref vdd iref 10meg
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
save outp outn

* FAST MODE: the fifth sample after a brief reset, and its change from the fourth
* Steps of up to 2 ns moved the worst CI sample (ss_cold, sample 7) from 0.7387 to 0.7360 mV and cut the
* fast run by 29%. The figure is not converged in the step: with steps of up to 0.25 ns, sample 1 at
* ss_hot read 0.103 mV against 0.130 mV with 0.5 ns and 0.134 mV with 2 ns.
tran 0.5n $&t_end_fast 0 2n
let vod = v(outp)-v(outn)
meas tran vout find vod at=$&t_read_fast
let vos_mv = 1000*abs(vout)/2
echo "vos_mv = $&vos_mv"
meas tran vout_prev find vod at=$&t_read_prev
let drift_uv = 1e6*abs(vout-vout_prev)/2
echo "drift_uv = $&drift_uv"

* SLOW MODE: the third sample after a reset of 600 ns, 5 ns before P2 falls
* Steps of up to 5 ns read sample 1 at ss_hot 0.2 uV from steps of up to 2 ns, in 56% of the time.
alterparam sel_fast=0
alterparam sel_slow=1
reset
tran 0.5n $&t_stop_slow 0 5n
let vod = v(outp)-v(outn)
meas tran vout_slow find vod at=$&t_read_slow
let vos_slow_mv = 1000*abs(vout_slow)/2
echo "vos_slow_mv = $&vos_slow_mv"
.endc
.end
