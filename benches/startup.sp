* rs_idac8 start-up bench: supply ramp from zero on the whole block

* Ramp the supply
Vdd vdd 0 PWL(0 0 10u {vdd})
Vvss vss 0 0

* Feed IREF from a source that cannot rise above VDD
* Its current falls to zero as IREF nears VDD, as a pfet mirror's would, so the
* dead state with VBC at 0 V and VBN at the rail can hold if the block has one.
Bref vdd iref I = 1u * (1 - exp(-max(v(vdd) - v(iref), 0) / 0.05))

* The block with every component on
* The select lines follow the supply, so the ramp charges the gate load of
* the whole array on VBN and VBC.
Xdut vdd vss iref iout vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rs_idac8
Vout iout 0 0.6

.control
* Start every node at 0 V
tran 0.1u 100u uic

* Time the mean unit current to 90 % of IREF / 10
* A branch that starts and falls back crosses 90 % once, so the current at the
* end of the run is judged too.
let unit = -i(vout) / 255
meas tran start_time when unit = 90n rise = 1
let start_us = start_time * 1e6
meas tran unit_end avg unit from = 90u to = 100u
let unit_end_na = unit_end * 1e9
let end_err_pct = abs(unit_end / 100n - 1) * 100
print start_us unit_end_na end_err_pct
.endc
.end
