* rs_idac8 lin bench: calibration per sample and a sweep of the table

* Supply, ground return and output
Vdd vdd 0 {vdd}
Vvss vss 0 0
Vout iout 0 0.6

* Feed IREF from a source that cannot rise above VDD
Bref vdd iref I = 1u * (1 - exp(-max(v(vdd) - v(iref), 0) / 0.05))

* Clock and load of the code table
* A clock edge every 2 us steps the table's sequence; rsdac/lin.tcl samples
* at the same edges and names the codes after large steps twice. After the
* 117-unit component switches, VBC recovers with a time constant near 0.45 us
* at tt, and 1 us left the component 0.03 LSB low against an operating point. LOAD rises at 30 ns for the start-up table and
* at 44.05 us, after the calibration, for the calibrated one.
Vclk clk 0 PULSE(0 {vdd} 2u 20n 20n 0.98u 2u)
Vload load 0 PWL(0 0 10n 0 30n {vdd} 100n {vdd} 120n 0 44.03u 0 44.05u {vdd} 44.12u {vdd} 44.14u 0)

* Drive the switches from the code table
* d_cosim takes the first net of a vector as its most significant bit, so
* SEL[14] comes first.
Aclock [clk load] [clk_d load_d] table_input
Atable [clk_d load_d] [sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d] table_rom
Aselect [sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d] [sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0] table_output
.model table_input adc_bridge(in_low = 0.4 in_high = 0.8)
.model table_rom d_cosim(simulation = "$ROOT/build/rtl/rs_code_table.so")
.model table_output dac_bridge(out_low = 0 out_high = {vdd} t_rise = 20n t_fall = 20n)

* The block
Xdut vdd vss iref iout sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 rs_idac8

.control
* Write the start-up table
shell tclsh $ROOT/bin/rsdac lin-start

* Measure the components in phase 1 and stop to calibrate
* A step of at most 0.4 us between the clock's own breakpoints cut a trial
* run's time points from 4,507 to 1,836 against the default, which is tstep.
stop when time > 44.02u
tran 10n 102u 0 0.4u
wrdata lin_phase1.txt i(vout)
shell tclsh $ROOT/bin/rsdac lin-calibrate -wave lin_phase1.txt -criterion dnl

* Sweep the calibrated table in phase 2
* The stop stays set after resume unless it is deleted first.
delete all
resume
wrdata lin_wave.txt i(vout)
.endc
.end
