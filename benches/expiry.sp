* rs_idac8 table expiry bench: component currents over temperature

* Supply, ground return and output
Vdd vdd 0 {vdd}
Vvss vss 0 0
Vout iout 0 0.6

* Feed IREF from a source that cannot rise above VDD
Bref vdd iref I = 1u * (1 - exp(-max(v(vdd) - v(iref), 0) / 0.05))

* Step the states
* State 0 turns every component off and state k + 1 turns on component k
* alone, so one dc sweep of Vstate measures every component.
Vstate state 0 0
Bsel14 sel14 0 V = (v(state) > 14.5 && v(state) < 15.5) ? {vdd} : 0
Bsel13 sel13 0 V = (v(state) > 13.5 && v(state) < 14.5) ? {vdd} : 0
Bsel12 sel12 0 V = (v(state) > 12.5 && v(state) < 13.5) ? {vdd} : 0
Bsel11 sel11 0 V = (v(state) > 11.5 && v(state) < 12.5) ? {vdd} : 0
Bsel10 sel10 0 V = (v(state) > 10.5 && v(state) < 11.5) ? {vdd} : 0
Bsel9 sel9 0 V = (v(state) > 9.5 && v(state) < 10.5) ? {vdd} : 0
Bsel8 sel8 0 V = (v(state) > 8.5 && v(state) < 9.5) ? {vdd} : 0
Bsel7 sel7 0 V = (v(state) > 7.5 && v(state) < 8.5) ? {vdd} : 0
Bsel6 sel6 0 V = (v(state) > 6.5 && v(state) < 7.5) ? {vdd} : 0
Bsel5 sel5 0 V = (v(state) > 5.5 && v(state) < 6.5) ? {vdd} : 0
Bsel4 sel4 0 V = (v(state) > 4.5 && v(state) < 5.5) ? {vdd} : 0
Bsel3 sel3 0 V = (v(state) > 3.5 && v(state) < 4.5) ? {vdd} : 0
Bsel2 sel2 0 V = (v(state) > 2.5 && v(state) < 3.5) ? {vdd} : 0
Bsel1 sel1 0 V = (v(state) > 1.5 && v(state) < 2.5) ? {vdd} : 0
Bsel0 sel0 0 V = (v(state) > 0.5 && v(state) < 1.5) ? {vdd} : 0

* Report the temperature beside each point
Btemp temperature 0 V = temper

* Hold one event-driven node
* With an event-driven instance in the circuit, ngspice solves each point of
* a dc sweep from the one before and only the first point of each state
* afresh. Without one, under the HSPICE compatibility that signoff sets,
* all 176 points start afresh by gmin stepping.
Aidle idle idle_level
.model idle_level d_pulldown

* The block
Xdut vdd vss iref iout sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 rs_idac8

.control
* Skip the direct Newton attempt at each fresh point
* The direct attempt fails here before gmin stepping takes over. A point
* solved from its neighbour stops up to 0.001 LSB from the exact current at
* the default reltol of 1e-3, so the sweep runs at 1e-5.
option noopiter reltol=1e-5

* Save the output current, the state and the temperature alone
* The loop that orders the states below takes seconds in a plot of every
* node.
save i(vout) v(state) v(temperature)

* Sweep the temperature at each state
* The inner sweep steps the temperature, so each point starts from the same
* state 12.5 C away, in about 4 iterations where a switched component takes
* 15. It runs from 85 C down, where a fresh point needs fewer gmin steps
* than at -40 C. The corner's own temperature takes no part.
dc temp 85 -40 -12.5 Vstate 0 15 1
let level = -i(vout)

* Write the states in the order of temperature
* The post script reads each temperature's 16 states as one block, rising
* from -40 C, so row rise * 16 + chosen takes the sweep's point of state
* chosen at the rise-th temperature from the coldest. The state and the
* temperature come from the sweep itself, so the post script checks the
* order. A sweep that stops early writes no file, and the post script
* refuses the run.
let states = 16
let temperatures = 11
let count = length(level)
if count = states * temperatures
  let row_state = vector(count)
  let row_temperature = vector(count)
  let row_current = vector(count)
  let rise = 0
  while rise < temperatures
    let chosen = 0
    while chosen < states
      let row = rise * states + chosen
      let point = chosen * temperatures + temperatures - 1 - rise
      let row_state[row] = v(state)[point]
      let row_temperature[row] = v(temperature)[point]
      let row_current[row] = level[point]
      let chosen = chosen + 1
    end
    let rise = rise + 1
  end
  setscale row_state
  wrdata expiry_states.txt row_temperature row_current
else
  echo expiry: the sweep stopped after $&count points
end
.endc
.end
