* rs_idac8 lin bench: calibration per sample and a sweep of the table

* Supply, ground return and output
Vdd vdd 0 {vdd}
Vvss vss 0 0
Vout iout 0 0.6

* Feed IREF from a source that cannot rise above VDD
Bref vdd iref I = 1u * (1 - exp(-max(v(vdd) - v(iref), 0) / 0.05))

* Step the component states of phase 1
* State 0 turns every component off and state k + 1 turns on component k
* alone. Any other state hands the lines to the code table, so phase 1 is
* one dc sweep of Vstate and phase 2 a transient at the source's own -1.
Vstate state 0 -1
Bsel14 sel14 0 V = (v(state) > 14.5 && v(state) < 15.5) ? {vdd} : v(table14)
Bsel13 sel13 0 V = (v(state) > 13.5 && v(state) < 14.5) ? {vdd} : v(table13)
Bsel12 sel12 0 V = (v(state) > 12.5 && v(state) < 13.5) ? {vdd} : v(table12)
Bsel11 sel11 0 V = (v(state) > 11.5 && v(state) < 12.5) ? {vdd} : v(table11)
Bsel10 sel10 0 V = (v(state) > 10.5 && v(state) < 11.5) ? {vdd} : v(table10)
Bsel9 sel9 0 V = (v(state) > 9.5 && v(state) < 10.5) ? {vdd} : v(table9)
Bsel8 sel8 0 V = (v(state) > 8.5 && v(state) < 9.5) ? {vdd} : v(table8)
Bsel7 sel7 0 V = (v(state) > 7.5 && v(state) < 8.5) ? {vdd} : v(table7)
Bsel6 sel6 0 V = (v(state) > 6.5 && v(state) < 7.5) ? {vdd} : v(table6)
Bsel5 sel5 0 V = (v(state) > 5.5 && v(state) < 6.5) ? {vdd} : v(table5)
Bsel4 sel4 0 V = (v(state) > 4.5 && v(state) < 5.5) ? {vdd} : v(table4)
Bsel3 sel3 0 V = (v(state) > 3.5 && v(state) < 4.5) ? {vdd} : v(table3)
Bsel2 sel2 0 V = (v(state) > 2.5 && v(state) < 3.5) ? {vdd} : v(table2)
Bsel1 sel1 0 V = (v(state) > 1.5 && v(state) < 2.5) ? {vdd} : v(table1)
Bsel0 sel0 0 V = (v(state) > 0.5 && v(state) < 1.5) ? {vdd} : v(table0)

* Clock and load of the code table
* lin-start writes the digital stimulus from the hold in rsdac/lin.tcl: LOAD
* at 10 ns, then one rising clock edge at the end of each hold. A digital
* source sets no analog breakpoints, so only the table's own SEL edges cut
* the time step.
Aclock [clk_d load_d] table_clock
.model table_clock d_source(input_file = "lin_clock.txt")

* Drive the switches from the code table
* d_cosim takes the first net of a vector as its most significant bit, so
* SEL[14] comes first.
Atable [clk_d load_d] [sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d] table_rom
Aselect [sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d] [table14 table13 table12 table11 table10 table9 table8 table7 table6 table5 table4 table3 table2 table1 table0] table_output
.model table_rom d_cosim(simulation = "$ROOT/build/rtl/rs_code_table.so")
.model table_output dac_bridge(out_low = 0 out_high = {vdd} t_rise = 100n t_fall = 100n)

* The block
Xdut vdd vss iref iout sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 rs_idac8

.control
* Write the clock and clear files of an earlier run
shell tclsh $ROOT/bin/rsdac lin-start

* Measure the components in phase 1
* With event-driven instances in the circuit, ngspice solves each point of
* the sweep from the one before, and only the first by gmin stepping, which
* noopiter starts at once. A point solved from its neighbour stops within
* 0.001 LSB of the exact current at the default reltol, so the sweep runs
* at 1e-5 and the transient at the default again.
option noopiter reltol=1e-5
dc Vstate 0 15 1
let level = -i(vout)
wrdata lin_states.txt level
option reltol=1e-3

* Calibrate and write the sweep
* ngspice ignores the exit code of its shell command, so lin-calibrate
* removes the old files first and the ROM stops the run if none is written.
shell tclsh $ROOT/bin/rsdac lin-calibrate -states lin_states.txt -criterion dnl

* Sweep the calibrated table in phase 2
* Gear integration keeps i(vout) free of the trapezoidal rule's ringing. The
* stop time covers the longest sweep, 14 codes of 4 us, and 1 us more.
option method=gear
tran 10n 57u 0 0.4u
wrdata lin_wave.txt i(vout)
.endc
.end
