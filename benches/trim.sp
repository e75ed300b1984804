* rs_sclpf trim bench: calibration per sample and a cut sweep of the corner

* Supply and ground return
Vdd vdd 0 {vdd}
Vvss vss 0 0

* Hold the input at the plate's mid-signal bias, then at the top of the range
* The ac runs read the dc value of 0.2 V. Every transient holds VIN at 0.3 V.
Vin vin 0 dc 0.2 ac 1 pwl(0 0.3 1 0.3)

* Step the trim states of the ac runs
* CLK stays high in states 0 to 12, which holds phase 1 closed and phase 2
* open. State 0 turns every component off, state k + 1 turns on component k
* alone, and state 12 turns every component off and ties VOUT to VIN, so
* that C2 adds to the plate. State 13 takes CLK low, which opens phase 1 and
* leaves only the phase-1 switch's input side on VIN. A negative state hands
* the trim lines to the assembly source and CLK to the clock, for the
* transients.
Vstate state 0 0
Vassembly assembly 0 0
Btrim10 trim10 0 V = ((v(state) > 10.5 && v(state) < 11.5) || (v(state) < -0.5 && floor(v(assembly) / 1024) - 2 * floor(v(assembly) / 2048) > 0.5)) ? {vdd} : 0
Btrim9 trim9 0 V = ((v(state) > 9.5 && v(state) < 10.5) || (v(state) < -0.5 && floor(v(assembly) / 512) - 2 * floor(v(assembly) / 1024) > 0.5)) ? {vdd} : 0
Btrim8 trim8 0 V = ((v(state) > 8.5 && v(state) < 9.5) || (v(state) < -0.5 && floor(v(assembly) / 256) - 2 * floor(v(assembly) / 512) > 0.5)) ? {vdd} : 0
Btrim7 trim7 0 V = ((v(state) > 7.5 && v(state) < 8.5) || (v(state) < -0.5 && floor(v(assembly) / 128) - 2 * floor(v(assembly) / 256) > 0.5)) ? {vdd} : 0
Btrim6 trim6 0 V = ((v(state) > 6.5 && v(state) < 7.5) || (v(state) < -0.5 && floor(v(assembly) / 64) - 2 * floor(v(assembly) / 128) > 0.5)) ? {vdd} : 0
Btrim5 trim5 0 V = ((v(state) > 5.5 && v(state) < 6.5) || (v(state) < -0.5 && floor(v(assembly) / 32) - 2 * floor(v(assembly) / 64) > 0.5)) ? {vdd} : 0
Btrim4 trim4 0 V = ((v(state) > 4.5 && v(state) < 5.5) || (v(state) < -0.5 && floor(v(assembly) / 16) - 2 * floor(v(assembly) / 32) > 0.5)) ? {vdd} : 0
Btrim3 trim3 0 V = ((v(state) > 3.5 && v(state) < 4.5) || (v(state) < -0.5 && floor(v(assembly) / 8) - 2 * floor(v(assembly) / 16) > 0.5)) ? {vdd} : 0
Btrim2 trim2 0 V = ((v(state) > 2.5 && v(state) < 3.5) || (v(state) < -0.5 && floor(v(assembly) / 4) - 2 * floor(v(assembly) / 8) > 0.5)) ? {vdd} : 0
Btrim1 trim1 0 V = ((v(state) > 1.5 && v(state) < 2.5) || (v(state) < -0.5 && floor(v(assembly) / 2) - 2 * floor(v(assembly) / 4) > 0.5)) ? {vdd} : 0
Btrim0 trim0 0 V = ((v(state) > 0.5 && v(state) < 1.5) || (v(state) < -0.5 && v(assembly) - 2 * floor(v(assembly) / 2) > 0.5)) ? {vdd} : 0

* Clock the filter at 1 MHz
* CLK is high from 0 to 450 ns of each period and low from 450 ns to 950 ns,
* with edges of 2 ns. The filter's clock generator opens phase 1 a few ns
* after CLK falls and closes phase 2 one gap later, and the same after CLK
* rises. CLK starts high, so that the operating point ties the plate and
* the chosen components to VIN through phase 1. Left floating there, they
* start near 0.57 V at ss and -40 C, where a trim switch barely conducts,
* and the first transfers carry that charge.
Vclock clock 0 pulse({vdd} 0 450n 2n 2n 498n 1u)
Bclk clk 0 V = v(state) > 12.5 ? 0 : (v(state) > -0.5 ? {vdd} : v(clock))

* Tie VOUT to VIN in state 12
* The filter's clock never closes both phases, so the bench reaches C2 from
* VIN itself. The tie draws no current in any other state.
Btie vin vout I = (v(state) > 11.5 && v(state) < 12.5) ? v(vin) - v(vout) : 0

* The filter
Xdut vdd vss vin vout clk trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 rs_sclpf

* Start the output at the bottom or the top of the signal range
.param vstart=0.1
.ic v(vout)={vstart}

.control
* Read the plate's capacitance in every state
* The admittance at 100 kHz holds the switches' series resistance to well
* under 1e-4 of the capacitance. The 14 runs take about 0.1 s together.
let plate_ff = vector(14)
let step = 0
while step < 14
  alter vstate dc = step
  ac lin 1 100k 100k
  let plate_ff[step] = -imag(i(vin)) / (2 * pi * 100k) * 1e15
  let step = step + 1
end

* Write the states with the state as their scale
setplot new
let state = vector(14)
let plate = plate_ff
setscale state
wrdata trim_states.txt plate

* Measure the fixed term by the transfer itself, every component off
* State 0 counts the phase-1 switch's channel as plate capacitance, but that
* channel never shares its charge with C2. Each code runs twice, with VOUT
* starting at 0.1 V and at 0.3 V, and VOUT is read before the first
* transfer, at 0.45 us where CLK falls, and after the second, at 2 us,
* 50 ns after CLK rises, where phase 2 has opened again. The difference of the two runs shrinks by (1 - a) each transfer,
* free of any offset that the switches inject. A single run's reads would
* have to find a from the curve of one output, which at a near 0.01 left
* the corner more than 200 Hz off at a tolerance of 1e-4.
setplot const
let fixed_reads = vector(4)
let gaps = vector(6)
option method=gear reltol=1e-4 abstol=1e-15 vntol=1e-9
alter vstate dc = -1
alter vassembly dc = 0
tran 200n 2u 0 200n
meas tran low_before find v(vout) at=0.45u
meas tran low_after find v(vout) at=2u
let const.fixed_reads[0] = low_before
let const.fixed_reads[1] = low_after

* Measure the gaps between the phases
* Each transient holds three gaps at the 0.6 V crossings: phase 1 falling
* to phase 2 rising twice, and phase 2 falling to phase 1 rising once.
meas tran gap_first trig v(xdut.phi1) val=0.6 fall=1 targ v(xdut.phi2) val=0.6 rise=1
meas tran gap_back trig v(xdut.phi2) val=0.6 fall=1 targ v(xdut.phi1) val=0.6 rise=1
meas tran gap_second trig v(xdut.phi1) val=0.6 fall=2 targ v(xdut.phi2) val=0.6 rise=2
let const.gaps[0] = gap_first
let const.gaps[1] = gap_back
let const.gaps[2] = gap_second

* Run again from the top
* reset takes the new start and drops the options, and signoff's sample
* stays the same.
alterparam vstart=0.3
reset
option method=gear reltol=1e-4 abstol=1e-15 vntol=1e-9
alter vstate dc = -1
alter vassembly dc = 0
tran 200n 2u 0 200n
meas tran high_before find v(vout) at=0.45u
meas tran high_after find v(vout) at=2u
let const.fixed_reads[2] = high_before
let const.fixed_reads[3] = high_after
meas tran gap_first trig v(xdut.phi1) val=0.6 fall=1 targ v(xdut.phi2) val=0.6 rise=1
meas tran gap_back trig v(xdut.phi2) val=0.6 fall=1 targ v(xdut.phi1) val=0.6 rise=1
meas tran gap_second trig v(xdut.phi1) val=0.6 fall=2 targ v(xdut.phi2) val=0.6 rise=2
let const.gaps[3] = gap_first
let const.gaps[4] = gap_back
let const.gaps[5] = gap_second

* Print the shortest gap of the run
setplot const
let gap_ns = vecmin(gaps) * 1e9
print gap_ns

* Write the reads as the sweep's are written below
setplot new
let order = vector(1)
let assembly = vector(1)
let low_before = fixed_reads[0]
let low_after = fixed_reads[1]
let high_before = fixed_reads[2]
let high_after = fixed_reads[3]
setscale order
wrdata trim_fixed.txt assembly low_before low_after high_before high_after

* Calibrate and write the sweep
* ngspice ignores the exit code of its shell command, so trim-calibrate
* removes the old sweep first, and a missing sweep stops the run below.
shell tclsh $ROOT/bin/rsdac trim-calibrate -states trim_states.txt -fixed trim_fixed.txt

* Read the assemblies of the swept codes
* load makes the sweep the current plot, so its count goes through a
* variable to the constant plot, which every later plot can read.
load trim_sweep.raw
set swept = ( $&assembly )
let count = length(assembly)
set count = "$&count"
setplot const
let swept_assembly = vector($count)
let read0 = vector($count)
let read1 = vector($count)
let read2 = vector($count)
let read3 = vector($count)

* Run every swept assembly from the bottom
alterparam vstart=0.1
reset
option method=gear reltol=1e-4 abstol=1e-15 vntol=1e-9
alter vstate dc = -1
let index = 0
foreach number $swept
  alter vassembly dc = $number
  tran 200n 2u 0 200n
  meas tran before find v(vout) at=0.45u
  meas tran after find v(vout) at=2u
  let const.swept_assembly[index] = $number
  let const.read0[index] = before
  let const.read1[index] = after
  let const.index = const.index + 1
end

* Run them again from the top
alterparam vstart=0.3
reset
option method=gear reltol=1e-4 abstol=1e-15 vntol=1e-9
alter vstate dc = -1
let index = 0
foreach number $swept
  alter vassembly dc = $number
  tran 200n 2u 0 200n
  meas tran before find v(vout) at=0.45u
  meas tran after find v(vout) at=2u
  let const.read2[index] = before
  let const.read3[index] = after
  let const.index = const.index + 1
end

* Write the reads with the sweep's order as their scale
setplot new
let order = vector($count)
let assembly = swept_assembly
let low_before = read0
let low_after = read1
let high_before = read2
let high_after = read3
setscale order
wrdata trim_reads.txt assembly low_before low_after high_before high_after
.endc
.end
