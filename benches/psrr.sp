goaz differential supply rejection at 1 MHz, held amplification phase
.param vdd=1.8 vcm=0.9 iref=10u ripple=10m
.include ../spice/stage.spice
.include fixture.inc
.include phases/psrr.inc
.csparam t_stop={t_end-30n}

* SUPPLY WITH RIPPLE
* The ripple starts 100 ns into the long P2 of the fourth sample, once the output has settled. The fit
* takes the last whole period before P2 falls.
vvdd vdd_source 0 dc {vdd} sin({vdd} {ripple} 1meg {t_p1_4+200n})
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
tran 0.5n $&t_stop
let vod = v(outp)-v(outn)
let supply = v(vdd)
wrdata psrr.dat vod supply
.endc
.end
