goaz op-amp DC gain in place, held in P2 at three output levels in both modes
.param vdd=1.8 vcm=0.9 iref=10u vin=0
.include ../spice/stage.spice
.include fixture.inc
.include holds.inc
.include phases/gain_hold.inc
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

xdut vdd 0 inp inn outp outn vcm iref p1 p1e p2 pr pre mode aop aon goaz_stage

.control
set pinned = ( outp outn xdut.x1 xdut.x2 xdut.tp xdut.tn xdut.cmo xdut.cmt xdut.xota.gp1l xdut.xota.gp1r xdut.xota.gpcl xdut.xota.gpcr xdut.xota.gp2l xdut.xota.gp2r xdut.xota.gta xdut.xota.gtb xdut.xota.xnest.gna xdut.xota.xnest.gnb xdut.xota.xnest.gpa xdut.xota.xnest.gpb )
set watched = ( aop aon xdut.xota.tail xdut.xota.d1 xdut.xota.d2 xdut.xota.pc1 xdut.xota.pc2 xdut.xota.xnest.dpa xdut.xota.xnest.dpb xdut.xota.xnest.dna xdut.xota.xnest.dnb )
set phases = ( p1 p1e p2 pr pre mode )
set phase_nodes = ( p1_source p1e_source p2_source pr_source pre_source mode_source )
set phase_start = ( 0 0 0 $&supply_level $&supply_level $&supply_level )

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
  set phase_start = ( 0 0 0 $&supply_level $&supply_level $mode_level )
  alterparam dc_mode=$mode_level
  foreach level -0.25 0 0.25
    alterparam vin=$level

    * CLOCKED RUN INTO P2
    * The fifth sample stops at tick 15 and P2 stays closed for 1 us (4 us in slow mode).
    reset
    tran 0.1n $stop_time
    * PIN THE LAST TRANSIENT STATE
    let last = length(time) - 1
    let i = 1
    while i <= $#pinned
      set node = $pinned[$&i]
      let level_now = v($node)[last]
      alterparam pin$&i=$&level_now
      let i = i + 1
    end
    let i = 1
    while i <= $#phases
      set phase = $phases[$&i]
      set node = $phase_nodes[$&i]
      let level_now = v($node)[last]
      alterparam dc_$phase=$&level_now
      let i = i + 1
    end
    let watched_tran = vector($#watched)
    let i = 1
    while i <= $#watched
      set node = $watched[$&i]
      let watched_tran[i-1] = v($node)[last]
      let i = i + 1
    end
    set tran_plot = $curplot
    alterparam r_pin=1
    reset

    * OPERATING POINT AGAINST THE TRANSIENT
    * Nodes that are not pinned must come back to their transient voltages, and the pins must carry
    * almost no current, or the held state was not settled.
    op
    let watched_then = {$tran_plot}.watched_tran
    let gap = 0
    let i = 1
    while i <= $#watched
      set node = $watched[$&i]
      let d = abs(v($node) - watched_then[i-1])
      let gap = (d gt gap)*d + (d le gap)*gap
      let i = i + 1
    end
    let op_gap_mv = 1000*gap
    echo "op_gap_mv = $&op_gap_mv"
    let gap_ok = op_gap_mv le 1
    set gap_ok = $&gap_ok
    set gap_mv = $&op_gap_mv
    let pin_max = 0
    let i = 1
    while i <= $#pinned
      let d = abs(i(lpin$&i))
      let pin_max = (d gt pin_max)*d + (d le pin_max)*pin_max
      let i = i + 1
    end
    let pin_na = 1e9*pin_max
    echo "pin_na = $&pin_na"

    let tail_margin_mv = 1000*(@m.xdut.xota.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xota.xmt.msky130_fd_pr__nfet_01v8[vdsat])
    echo "tail_margin_mv = $&tail_margin_mv"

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

    * BACK TO THE CLOCKED CIRCUIT
    alterparam r_pin=1e15
    let i = 1
    while i <= $#phases
      set phase = $phases[$&i]
      alterparam dc_$phase=$phase_start[$&i]
      let i = i + 1
    end
    reset
  end
end
.endc
.end
