* CONTROL FRAGMENT: PIN THE HELD STATE AND JUDGE IT
* Included inside the .control block of the loop and gain decks, right after the transient that holds
* a phase. It pins the nodes of holds.inc to their last transient voltages, sets every phase source to
* its last level, solves the operating point and judges the held state. The state is accepted (gap_ok = 1)
* when every pinned node moved less than 1 mV over the last 100 ns of the transient, every watched node
* comes back within 1 mV of the transient, every pin carries less than 100 nA, a leakage current, and the
* transient reached its stop time.
* Needs: holds.inc in the netlist, hold_index (the held state and mode, see hold_nodes.inc),
* tran_stop (the transient's stop time) and hold_nodes.inc, which sets pinned, pins and watched. Leaves
* gap_ok, gap_mv and the state's pins closed.
.include hold_nodes.inc
set phases = ( p1 p1e p2 p1b p2b pr pre mode )
set phase_nodes = ( p1_source p1e_source p2_source p1b_source p2b_source pr_source pre_source mode_source )

* PIN THE LAST TRANSIENT STATE
let last = length(time) - 1
let back = last
let t_back = time[last] - 100n
while (back gt 0) and (time[back] gt t_back)
  let back = back - 1
end
let tran_stop_value = $tran_stop
let tran_whole = time[last] ge (tran_stop_value - 1n)
if tran_whole eq 0
  let stop_at = time[last]
  echo "note: the transient stopped at $&stop_at s, short of $tran_stop s, so the held state is refused"
end
let drift = 0
set drift_node = none
let i = 1
while i <= $#pinned
  set node = $pinned[$&i]
  if $pins[$&i] eq 1
    let level_now = v($node)[last]
    let d = abs(level_now - v($node)[back])
    if d gt drift
      let drift = d
      set drift_node = $node
    end
    alterparam pin$&i=$&level_now
    alterparam r_pin$&i=1
  end
  let i = i + 1
end
let drift_mv = 1000*drift
echo "drift_mv = $&drift_mv"
echo "note: largest drift at $drift_node"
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
reset

* The pins are 1 TH in the transient, where more would hold the time step down, and 1e15 H in the AC
* runs, so that even a slow-mode first-stage output of some 100 Gohm is free above a few Hz.
let i = 1
while i <= $#pinned
  alter lpin$&i 1e15
  let i = i + 1
end

* OPERATING POINT AGAINST THE TRANSIENT
op
let watched_then = {$tran_plot}.watched_tran
let gap = 0
set gap_node = none
let i = 1
while i <= $#watched
  set node = $watched[$&i]
  let d = abs(v($node) - watched_then[i-1])
  if d gt gap
    let gap = d
    set gap_node = $node
  end
  let i = i + 1
end
let op_gap_mv = 1000*gap
echo "op_gap_mv = $&op_gap_mv"
echo "note: largest gap at $gap_node"
let pin_max = 0
set pin_node = none
let i = 1
while i <= $#pinned
  let d = abs(i(lpin$&i))*$pins[$&i]
  if d gt pin_max
    let pin_max = d
    set pin_node = $pinned[$&i]
  end
  let i = i + 1
end
let pin_na = 1e9*pin_max
echo "pin_na = $&pin_na"
echo "note: largest pin current at $pin_node"
let drift_then = {$tran_plot}.drift_mv
let whole_then = {$tran_plot}.tran_whole
let gap_ok = (op_gap_mv le 1) and (pin_na le 100) and (drift_then le 1) and (whole_then eq 1)
set gap_ok = $&gap_ok
set gap_mv = $&op_gap_mv
