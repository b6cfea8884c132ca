goaz first-stage headroom in both modes
.param vdd=1.8 vcm=0.9 iref=10u
.include ../spice/stage.spice
.include fixture.inc
.include phases/headroom.inc
.csparam t_end_fast={t_end_fast}
.csparam t_end_slow={t_end_slow}
.csparam fast_a2={t_p1_fast_2+75n} fast_c2={t_p1_fast_2+185n} fast_a3={t_p1_fast_3+75n} fast_c3={t_p1_fast_3+185n}
.csparam fast_a4={t_p1_fast_4+75n} fast_c4={t_p1_fast_4+185n}
.csparam slow_a2={t_p1_slow_2+375n} slow_c2={t_p1_slow_2+925n} slow_a3={t_p1_slow_3+375n} slow_c3={t_p1_slow_3+925n}
.csparam slow_a4={t_p1_slow_4+375n} slow_c4={t_p1_slow_4+925n}

* SUPPLY
vvdd vdd_source 0 dc {vdd}
rvdd vdd_source vdd 0.5

* INPUTS
* Samples after reset take 0, +0.5, -0.5 and 0 V, so the outputs swing to 0, +1 V and -1 V. Each input
* changes half a sample before the sample that takes it. The fast and slow schedules add.
.param in1=0.5 in2=-0.5
vinf in_fast 0 dc 0 pwl(0 0 {t_p1_fast_2-55n} 0 {t_p1_fast_2-54n} {in1*sel_fast} {t_p1_fast_3-55n} {in1*sel_fast} {t_p1_fast_3-54n} {in2*sel_fast} {t_p1_fast_4-55n} {in2*sel_fast} {t_p1_fast_4-54n} 0)
vins in_step in_fast dc 0 pwl(0 0 {t_p1_slow_2-250n} 0 {t_p1_slow_2-245n} {in1*sel_slow} {t_p1_slow_3-250n} {in1*sel_slow} {t_p1_slow_3-245n} {in2*sel_slow} {t_p1_slow_4-250n} {in2*sel_slow} {t_p1_slow_4-245n} 0)
einp inp_source 0 vol='{vcm}+v(in_step)/2'
rinp inp_source inp 100
einn inn_source 0 vol='{vcm}-v(in_step)/2'
rinn inn_source inn 100

xdut vdd 0 inp inn outp outn vcm iref p1 p1e p2 p1b p2b pr pre mode outp outn cmt cmt goaz_stage

* REPLICAS
* Each replica copies the terminal voltages of a first-stage device of the core, read at its ports and
* labelled nets, and so reports the device's VDS and VDSAT, which an extracted core does not carry.
.subckt probe_n d g s b dr gr sr br w=1 l=1 nf=1
ed d 0 dr 0 1
eg g 0 gr 0 1
es s 0 sr 0 1
eb b 0 br 0 1
xm d g s b sky130_fd_pr__nfet_01v8 w={w} l={l} nf={nf} ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends probe_n
.subckt probe_p d g s b dr gr sr br w=1 l=1 nf=1
ed d 0 dr 0 1
eg g 0 gr 0 1
es s 0 sr 0 1
eb b 0 br 0 1
xm d g s b sky130_fd_pr__pfet_01v8 w={w} l={l} nf={nf} ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends probe_p
xpm1 pm1d pm1g pm1s pm1b xdut.xota.d1 xdut.tp xdut.xota.tail 0 probe_n w=28 l=0.35 nf=4
xpm2 pm2d pm2g pm2s pm2b xdut.xota.d2 xdut.tn xdut.xota.tail 0 probe_n w=28 l=0.35 nf=4
xpmt pmtd pmtg pmts pmtb xdut.xota.tail cmt 0 0 probe_n w=4 l=0.5 nf=2
xpmta pmtad pmtag pmtas pmtab xdut.xota.tail xdut.xota.gta 0 0 probe_n w=2 l=0.5 nf=1
xpmtb pmtbd pmtbg pmtbs pmtbb xdut.xota.tail xdut.xota.gtb 0 0 probe_n w=2 l=0.5 nf=1
xpmc1 pmc1d pmc1g pmc1s pmc1b xdut.x1 xdut.vbnc xdut.xota.d1 0 probe_n w=4 l=0.5 nf=2
xpmc2 pmc2d pmc2g pmc2s pmc2b xdut.x2 xdut.vbnc xdut.xota.d2 0 probe_n w=4 l=0.5 nf=2
xpmp1 pmp1d pmp1g pmp1s pmp1b xdut.x1 xdut.xota.gpcl xdut.xota.pc1a vdd probe_p w=2 l=0.5 nf=1
xpmp2 pmp2d pmp2g pmp2s pmp2b xdut.x2 xdut.xota.gpcr xdut.xota.pc2a vdd probe_p w=2 l=0.5 nf=1
xpms1 pms1d pms1g pms1s pms1b xdut.xota.pc1a xdut.xota.gp1l vdd vdd probe_p w=2 l=0.5 nf=1
xpms2 pms2d pms2g pms2s pms2b xdut.xota.pc2a xdut.xota.gp1r vdd vdd probe_p w=2 l=0.5 nf=1
xpmp1f pmp1fd pmp1fg pmp1fs pmp1fb xdut.x1 xdut.xota.gpcl xdut.xota.pc1b vdd probe_p w=8 l=0.5 nf=4
xpmp2f pmp2fd pmp2fg pmp2fs pmp2fb xdut.x2 xdut.xota.gpcr xdut.xota.pc2b vdd probe_p w=8 l=0.5 nf=4
xpms1f pms1fd pms1fg pms1fs pms1fb xdut.xota.pc1b xdut.xota.gp1l vdd vdd probe_p w=8 l=0.5 nf=4
xpms2f pms2fd pms2fg pms2fs pms2fb xdut.xota.pc2b xdut.xota.gp1r vdd vdd probe_p w=8 l=0.5 nf=4

* KLU, set for every deck in the configuration, does not find the slow-mode operating point of this
* deck at ss_cold and ff_cold, so it keeps the sparse solver.
.option sparse

.control
* PROBES
* Margin is |VDS| - |VDSAT| of each replica. The four-fifths PMOS parts are off in slow mode.
set probes = ( pm1 pm2 pmt pmta pmtb pmc1 pmc2 pmp1 pmp2 pms1 pms2 pmp1f pmp2f pms1f pms2f )
set models = ( nfet nfet nfet nfet nfet nfet nfet pfet pfet pfet pfet pfet pfet pfet pfet )
set fast_only = ( 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 )

* READ POINTS
* The end of the auto-zero (tick 7.5) and the capture instant (tick 18.5) of the three samples at +1 V,
* -1 V and 0 V of output.
set fast_points = ( $&fast_a2 $&fast_c2 $&fast_a3 $&fast_c3 $&fast_a4 $&fast_c4 )
set slow_points = ( $&slow_a2 $&slow_c2 $&slow_a3 $&slow_c3 $&slow_a4 $&slow_c4 )

foreach fast 1 0
  if $fast
    alterparam sel_fast=1
    alterparam sel_slow=0
    set stop_time = $&t_end_fast
    set points = ( $fast_points )
    set mode = fast
  else
    alterparam sel_fast=0
    alterparam sel_slow=1
    set stop_time = $&t_end_slow
    set points = ( $slow_points )
    set mode = slow
  end
  reset
  let k = 1
  while k <= $#probes
    set probe = $probes[$&k]
    set model = $models[$&k]
    save @m.x{$probe}.xm.msky130_fd_pr__{$model}_01v8[vds] @m.x{$probe}.xm.msky130_fd_pr__{$model}_01v8[vdsat]
    let k = k + 1
  end
  tran 0.5n $stop_time
  let worst = 0
  let read = 0
  set worst_probe = none
  let k = 1
  while k <= $#probes
    set probe = $probes[$&k]
    set model = $models[$&k]
    let used = $fast + 1 - $fast_only[$&k]
    if used gt 0
      let margin = abs(@m.x{$probe}.xm.msky130_fd_pr__{$model}_01v8[vds]) - abs(@m.x{$probe}.xm.msky130_fd_pr__{$model}_01v8[vdsat])
      foreach point $points
        meas tran margin_now find margin at=$point
        if ( read eq 0 ) or ( margin_now lt worst )
          let worst = margin_now
          set worst_probe = $probe
        end
        let read = read + 1
      end
    end
    let k = k + 1
  end
  * Every read point of every replica must have given a value.
  let expected = 6*($#probes - 4*(1 - $fast))
  if read eq expected
    let worst_mv = 1000*worst
    echo "margin_mv = $&worst_mv"
    echo "margin_{$mode}_mv = $&worst_mv"
    echo "note: least margin in $mode mode at $worst_probe"
  else
    echo "margin_mv = nan"
    echo "margin_{$mode}_mv = nan"
  end
end
.endc
.end
