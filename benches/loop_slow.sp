goaz loop stability, slow mode, by double injection at the core outputs
.param vdd=1.8 vcm=0.9 iref=10u vin=0.25
.include ../spice/stage.spice
.include fixture.inc
.include holds.inc
.include phases/run_slow.inc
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
set wr_singlescale
set wr_vecnames
set held = ( xdut.tp xdut.tn xdut.cmo xdut.cmt xdut.xota.gp1l xdut.xota.gp1r xdut.xota.gpcl xdut.xota.gpcr xdut.xota.gp2l xdut.xota.gp2r xdut.xota.gta xdut.xota.gtb xdut.xota.xnest.gna xdut.xota.xnest.gnb xdut.xota.xnest.gpa xdut.xota.xnest.gpb )
set hold_resistors = ( rh1 rh2 rh3 rh4 rh5 rh6 rh7 rh8 rh9 rh10 rh11 rh12 rh13 rh14 rh15 rh16 )
set feed_resistors = ( rc1 rc2 rc3p rc3n rc4p rc4n )
set watched = ( outp outn xdut.x1 xdut.x2 $held )
set phases = ( vp1 vp1e vp2 vpr vpre vmode )
set phase_nodes = ( p1_source p1e_source p2_source pr_source pre_source mode_source )
set phase_start = ( 0 0 0 $&vdd $&vdd 0 )

* HELD STATES OF THE FIFTH SAMPLE
* azc: auto-zero with PR closed (tick 4), azo: auto-zero with the nested path live (tick 7.5),
* amp: amplification (tick 18).
set states = ( azc azo amp )
set stops = ( 6.2u 6.375u 6.9u )
let k = 1
while k <= $#states
  set state = $states[$&k]
  set stop = $stops[$&k]
  tran 0.1n $stop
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

  * DIFFERENTIAL LOOP
  alter vinjp ac = 0.5
  alter vinjn ac = -0.5
  ac dec 20 1k 1g
  let tv = -(v(aop)-v(aon))/(v(outp)-v(outn))
  set voltage_plot = $curplot
  alter vinjp ac = 0
  alter vinjn ac = 0
  alter iinjp ac = 0.5
  alter iinjn ac = -0.5
  ac dec 20 1k 1g
  let ir = i(vinjp)-i(vinjn)
  let ti = ir/(1-ir)
  let tv = {$voltage_plot}.tv
  wrdata loop_{$state}_dm.dat tv ti

  * COMMON-MODE LOOP
  alter iinjp ac = 0
  alter iinjn ac = 0
  alter vinjp ac = 0.5
  alter vinjn ac = 0.5
  ac dec 20 1k 1g
  let tv = -(v(aop)+v(aon))/(v(outp)+v(outn))
  set voltage_plot = $curplot
  alter vinjp ac = 0
  alter vinjn ac = 0
  alter iinjp ac = 0.5
  alter iinjn ac = 0.5
  ac dec 20 1k 1g
  let ir = i(vinjp)+i(vinjn)
  let ti = ir/(1-ir)
  let tv = {$voltage_plot}.tv
  wrdata loop_{$state}_cm.dat tv ti
  alter iinjp ac = 0
  alter iinjn ac = 0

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
  let k = k + 1
end
.endc
.end
