* CONTROL FRAGMENT: PIN THE HELD STATE AND JUDGE IT
* Included inside the .control block of the loop and gain decks, right after the transient that holds
* a phase. It pins the nodes of holds.inc to their last transient voltages, sets every phase source to
* its last level, solves the operating point and judges the held state. The state is accepted (gap_ok = 1)
* when every pinned node moved less than 1 mV over the last 100 ns of the transient, every watched node
* comes back within 1 mV of the transient and every pin carries less than 10 nA.
* Needs: holds.inc in the netlist and hold_nodes.inc, which sets pinned and watched. Leaves gap_ok,
* gap_mv and the pins closed (r_pin = 1).
.include hold_nodes.inc
set phases = ( p1 p1e p2 p1b p2b pr pre mode )
set phase_nodes = ( p1_source p1e_source p2_source p1b_source p2b_source pr_source pre_source mode_source )

* PIN THE LAST TRANSIENT STATE
let last = length(time) - 1
let back = last
let t_back = time[last] - 100n
while time[back] > t_back
  let back = back - 1
end
let drift = 0
let i = 1
while i <= $#pinned
  set node = $pinned[$&i]
  let level_now = v($node)[last]
  let d = abs(level_now - v($node)[back])
  let drift = (d gt drift)*d + (d le drift)*drift
  alterparam pin$&i=$&level_now
  let i = i + 1
end
let drift_mv = 1000*drift
echo "drift_mv = $&drift_mv"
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
let pin_max = 0
let i = 1
while i <= $#pinned
  let d = abs(i(lpin$&i))
  let pin_max = (d gt pin_max)*d + (d le pin_max)*pin_max
  let i = i + 1
end
let pin_na = 1e9*pin_max
echo "pin_na = $&pin_na"
let drift_then = {$tran_plot}.drift_mv
let gap_ok = (op_gap_mv le 1) and (pin_na le 10) and (drift_then le 1)
set gap_ok = $&gap_ok
set gap_mv = $&op_gap_mv
