goaz op-amp DC gain in place, held in P2 at three output levels
.param vdd=1.8 vcm=0.9 iref=10u vin=0
.include ../spice/stage.spice
.include fixture.inc
.include holds.inc
.include phases/run_fast.inc
.csparam vdd={vdd}
.csparam vcm={vcm}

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
set held = ( xdut.tp xdut.tn xdut.cmo xdut.cmt xdut.xota.gp1l xdut.xota.gp1r xdut.xota.gpcl xdut.xota.gpcr xdut.xota.gp2l xdut.xota.gp2r xdut.xota.gta xdut.xota.gtb xdut.xota.xnest.gna xdut.xota.xnest.gnb xdut.xota.xnest.gpa xdut.xota.xnest.gpb )
set hold_resistors = ( rh1 rh2 rh3 rh4 rh5 rh6 rh7 rh8 rh9 rh10 rh11 rh12 rh13 rh14 rh15 rh16 )
set feed_resistors = ( rc1 rc2 rc3p rc3n rc4p rc4n )
set watched = ( outp outn xdut.x1 xdut.x2 $held )
set phases = ( vp1 vp1e vp2 vpr vpre vmode )
set phase_nodes = ( p1_source p1e_source p2_source pr_source pre_source mode_source )
set phase_start = ( 0 0 0 $&vdd $&vdd $&vdd )
alter vinjp ac = 0.5
alter vinjn ac = -0.5

* Differential inputs for held outputs of -0.5, 0 and +0.5 V.
foreach level -0.25 0 0.25
  let in_p = vcm + $level/2
  let in_n = vcm - $level/2
  alter vinp dc = $&in_p
  alter vinn dc = $&in_n

  * CLOCKED RUN INTO P2
  * It stops at tick 18 of the fifth sample, with P2 closed and settled.
  tran 0.1n 1.38u
  * HOLD THE LAST TRANSIENT STATE
  let last = length(time) - 1
  let i = 1
  while i <= $#held
    set node = $held[$&i]
    let level_now = v($node)[last]
    alter vh$&i dc = $&level_now
    let i = i + 1
  end
  let level_now = v(xdut.tp)[last] + 1e-3*(v(xdut.tp)[last] - v(xdut.bfp)[last])
  alter vh1 dc = $&level_now
  let level_now = v(xdut.tn)[last] + 1e-3*(v(xdut.tn)[last] - v(xdut.bfn)[last])
  alter vh2 dc = $&level_now
  let level_now = v(xdut.cmo)[last] + 1e-3*(2*v(xdut.cmo)[last] - v(outp)[last] - v(outn)[last])
  alter vh3 dc = $&level_now
  let level_now = v(xdut.cmt)[last] + 1e-3*(2*v(xdut.cmt)[last] - v(xdut.x1)[last] - v(xdut.x2)[last])
  alter vh4 dc = $&level_now
  let i = 1
  while i <= $#phases
    set source = $phases[$&i]
    set node = $phase_nodes[$&i]
    let level_now = v($node)[last]
    alter $source dc = $&level_now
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
  foreach resistor $hold_resistors
    alter $resistor = 10meg
  end
  foreach resistor $feed_resistors
    alter $resistor = 10g
  end
  option gmin=1e-15

  * OPERATING POINT AGAINST THE TRANSIENT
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
  let tail_margin_mv = 1000*(@m.xdut.xota.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xota.xmt.msky130_fd_pr__nfet_01v8[vdsat])
  echo "tail_margin_mv = $&tail_margin_mv"

  * GAIN FROM THE CORE'S OWN INPUT
  ac lin 1 10 10
  let a = (v(aop)-v(aon))/(v(xdut.tn)-v(xdut.tp))
  let dc_gain_db = db(a)
  echo "dc_gain_db = $&dc_gain_db"

  * BACK TO THE CLOCKED CIRCUIT
  foreach resistor $hold_resistors $feed_resistors
    alter $resistor = 1e15
  end
  option gmin=1e-12
  let i = 1
  while i <= $#phases
    set source = $phases[$&i]
    alter $source dc = $phase_start[$&i]
    let i = i + 1
  end
end
.endc
.end
