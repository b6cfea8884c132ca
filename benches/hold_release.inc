* CONTROL FRAGMENT: BACK TO THE CLOCKED CIRCUIT
* Included inside the .control block after the analyses of a held state: opens every pin of holds.inc
* and sets every phase source back to the level it starts the clocked run with.
* Needs: phases from hold_pin.inc, and phase_start, the starting level of each phase in that order.
let i = 1
while i <= $#pinned
  alterparam r_pin$&i=1e15
  let i = i + 1
end
let i = 1
while i <= $#phases
  set phase = $phases[$&i]
  alterparam dc_$phase=$phase_start[$&i]
  let i = i + 1
end
reset
