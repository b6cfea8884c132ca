* CONTROL FRAGMENT: BACK TO THE CLOCKED CIRCUIT
* Included inside the .control block after the analyses of a held state: opens the pins of holds.inc
* and sets every phase source back to the level it starts the clocked run with.
* Needs: phases from hold_pin.inc, and phase_start, the starting level of each phase in that order.
alterparam r_pin=1e15
let i = 1
while i <= $#phases
  set phase = $phases[$&i]
  alterparam dc_$phase=$phase_start[$&i]
  let i = i + 1
end
reset
