* The awake operating point is reached in DC steps, each starting from the last solution: asleep, then
* enabled, then precharge and reset open together. A direct operating point of the awake channel did not
* converge at every corner, nor did a step with precharge open and reset closed. The deck writes its
* logic sources asleep (ENABLE low, PRECHARGE and RESET high).
.control
op
let logic_high = v(dvdd)
set logic_high = $&logic_high
alter venable dc = $logic_high
op
alter vprecharge dc = 0
alter vreset dc = 0
op
.endc
