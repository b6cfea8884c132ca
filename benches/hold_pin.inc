* CONTROL FRAGMENT: PIN THE HELD STATE AND CHECK ITS OPERATING POINT
* Included inside the .control block of the loop and gain decks, right after the transient that
* holds a phase. It pins the nodes of holds.inc to their last transient voltages, sets every phase
* source to its last level, solves the operating point and compares it with the transient.
* Needs: holds.inc in the netlist. Leaves: gap_ok (1 when the operating point is within 1 mV of the
* transient at every watched node), gap_mv, and the pins closed (r_pin = 1).
* pinned lists the nodes of vpin1 to vpin20 of holds.inc, in that order.
set pinned = ( outp outn xdut.x1 xdut.x2 xdut.tp xdut.tn xdut.cmo cmt xdut.xota.gp1l xdut.xota.gp1r xdut.xota.gpcl xdut.xota.gpcr xdut.xota.gp2l xdut.xota.gp2r xdut.xota.gta xdut.xota.gtb xdut.xota.gna xdut.xota.gnb xdut.xota.gpa xdut.xota.gpb )
set watched = ( aop aon xdut.xota.tail xdut.xota.d1 xdut.xota.d2 xdut.xota.pc1a xdut.xota.pc2a xdut.xota.xnest.dpa xdut.xota.xnest.dpb xdut.xota.xnest.dna xdut.xota.xnest.dnb )
set phases = ( p1 p1e p2 p1b p2b pr pre mode )
set phase_nodes = ( p1_source p1e_source p2_source p1b_source p2b_source pr_source pre_source mode_source )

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
