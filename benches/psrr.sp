goaz differential supply rejection at 1 MHz, held amplification phase, both modes
.param vdd=1.8 vcm=0.9 iref=10u ripple=10m
.include ../spice/stage.spice
.include fixture.inc
.include phases/psrr.inc
.csparam t_stop_fast={t_end_fast-30n}
.csparam t_stop_slow={t_end_slow-70n}

* KLU, set for every deck in the configuration, did not find the fast-mode operating point of one tt
* sample of this deck, so it keeps the sparse solver.
.option sparse

* SUPPLY WITH RIPPLE
* The ripple starts 100 ns into the long P2 of the fourth sample (one fast tick, or two slow ticks, after
* P2 rises), once the output has settled. P2 falls a tick before the end of the schedule, and each run
* stops 20 ns before that edge, so the fit of its last whole period lies inside the held P2.
.param t_ripple={sel_fast*(t_p1_fast_4+200n)+sel_slow*(t_p1_slow_4+600n)}
vvdd vdd_source 0 dc {vdd} sin({vdd} {ripple} 1meg {t_ripple})
rvdd vdd_source vdd 0.5

* INPUTS AT VCM
vinp inp_source 0 dc {vcm}
rinp inp_source inp 100
vinn inn_source 0 dc {vcm}
rinn inn_source inn 100

xdut vdd 0 inp inn outp outn vcm iref p1 p1e p2 p1b p2b pr pre mode outp outn cmt cmt goaz_stage

.control
set wr_singlescale
set wr_vecnames
save outp outn vdd

* FAST MODE
* A step of up to 2 ns read sample 1 at ss_hot 0.002 dB from a step of up to 0.5 ns, in 55% of the time.
tran 0.5n $&t_stop_fast 0 2n
let vod = v(outp)-v(outn)
let supply = v(vdd)
wrdata psrr_fast.dat vod supply

* SLOW MODE
* A step of up to 5 ns read sample 1 at ss_hot 0.04 dB from a step of up to 2 ns, in 60% of the time.
alterparam sel_fast=0
alterparam sel_slow=1
reset
tran 0.5n $&t_stop_slow 0 5n
let vod = v(outp)-v(outn)
let supply = v(vdd)
wrdata psrr_slow.dat vod supply
.endc
.end
