* rs_idac8 dc bench: full scale, supply current and compliance

* Supply, ground return and select lines
Vdd vdd 0 {vdd}
Vvss vss 0 0
Vsel sel 0 {vdd}

* Feed IREF from a source that cannot rise above VDD
* Its current falls to zero as the pin nears VDD, as a pfet mirror's would.
Bref vdd iref I = 1u * (1 - exp(-max(v(vdd) - v(iref), 0) / 0.05))

* The block with every component on, output held by a source
Xdut vdd vss iref iout sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel rs_idac8
Vout iout 0 0.6

* Hold one event-driven node
* With an event-driven instance in the circuit, ngspice solves each point of
* a dc sweep from the one before. Without one, under the HSPICE
* compatibility that signoff sets, every point starts afresh by gmin
* stepping, which took 6.5 s of a 9 s run.
Aidle idle idle_level
.model idle_level d_pulldown

.control
* Find full scale and the total current at 0.6 V
* The direct Newton attempt fails here before gmin stepping takes over, so
* noopiter starts with gmin stepping. The sweep runs at a reltol of 1e-5,
* since a point solved from its neighbour stops further from the exact
* current than one solved afresh.
option noopiter reltol=1e-5
op
let ifs_ua = -i(vout) * 1e6
let itotal_ua = i(vvss) * 1e6
print ifs_ua itotal_ua

* Sweep the output over its range
dc Vout 0.3 0.9 0.05
let sweep = -i(vout) * 1e6
let fs_var_pct = (vecmax(sweep) - vecmin(sweep)) / op1.ifs_ua * 100
let fs_low_ua = sweep[0]
let fs_high_ua = sweep[12]
print fs_var_pct fs_low_ua fs_high_ua
.endc
.end
