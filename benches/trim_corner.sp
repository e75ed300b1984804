* rs_sclpf one-corner trim bench: components, C2 and the corner frequency at two codes

* Supply and ground return
Vdd vdd 0 {vdd}
Vvss vss 0 0

* Hold the input at the plate's mid-signal bias, then step it
* The ac runs read the dc value. The transient holds the bottom of the
* signal range, 0.1 V, through the first phase 1 and steps to its top, 0.3 V,
* while phase 2 holds phase 1 open, before the second phase 1.
Vin vin 0 dc 0.2 ac 1 pwl(0 0.1 925n 0.1 926n 0.3)

* Step the trim states of the ac runs
* CLK stays high in states 0 to 12, which holds phase 1 closed and phase 2
* open. State 0 turns every component off, state k + 1 turns on component k
* alone, and state 12 turns every component off and ties VOUT to VIN, so
* that C2 adds to the plate. State 13 takes CLK low, which opens phase 1 and
* leaves only the phase-1 switch's input side on VIN. A negative state hands
* the trim lines to the code source and CLK to the clock, for the transients.
Vstate state 0 0
Vcode code 0 0
Btrim10 trim10 0 V = ((v(state) > 10.5 && v(state) < 11.5) || (v(state) < -0.5 && floor(v(code) / 1024) - 2 * floor(v(code) / 2048) > 0.5)) ? {vdd} : 0
Btrim9 trim9 0 V = ((v(state) > 9.5 && v(state) < 10.5) || (v(state) < -0.5 && floor(v(code) / 512) - 2 * floor(v(code) / 1024) > 0.5)) ? {vdd} : 0
Btrim8 trim8 0 V = ((v(state) > 8.5 && v(state) < 9.5) || (v(state) < -0.5 && floor(v(code) / 256) - 2 * floor(v(code) / 512) > 0.5)) ? {vdd} : 0
Btrim7 trim7 0 V = ((v(state) > 7.5 && v(state) < 8.5) || (v(state) < -0.5 && floor(v(code) / 128) - 2 * floor(v(code) / 256) > 0.5)) ? {vdd} : 0
Btrim6 trim6 0 V = ((v(state) > 6.5 && v(state) < 7.5) || (v(state) < -0.5 && floor(v(code) / 64) - 2 * floor(v(code) / 128) > 0.5)) ? {vdd} : 0
Btrim5 trim5 0 V = ((v(state) > 5.5 && v(state) < 6.5) || (v(state) < -0.5 && floor(v(code) / 32) - 2 * floor(v(code) / 64) > 0.5)) ? {vdd} : 0
Btrim4 trim4 0 V = ((v(state) > 4.5 && v(state) < 5.5) || (v(state) < -0.5 && floor(v(code) / 16) - 2 * floor(v(code) / 32) > 0.5)) ? {vdd} : 0
Btrim3 trim3 0 V = ((v(state) > 3.5 && v(state) < 4.5) || (v(state) < -0.5 && floor(v(code) / 8) - 2 * floor(v(code) / 16) > 0.5)) ? {vdd} : 0
Btrim2 trim2 0 V = ((v(state) > 2.5 && v(state) < 3.5) || (v(state) < -0.5 && floor(v(code) / 4) - 2 * floor(v(code) / 8) > 0.5)) ? {vdd} : 0
Btrim1 trim1 0 V = ((v(state) > 1.5 && v(state) < 2.5) || (v(state) < -0.5 && floor(v(code) / 2) - 2 * floor(v(code) / 4) > 0.5)) ? {vdd} : 0
Btrim0 trim0 0 V = ((v(state) > 0.5 && v(state) < 1.5) || (v(state) < -0.5 && v(code) - 2 * floor(v(code) / 2) > 0.5)) ? {vdd} : 0

* Clock the filter at 1 MHz
* CLK is high from 0 to 450 ns of each period and low from 450 ns to 950 ns,
* with edges of 2 ns. The filter's clock generator opens each phase a few ns
* after the CLK edge and closes the other one gap later.
Vclock clock 0 pulse({vdd} 0 450n 2n 2n 498n 1u)
Bclk clk 0 V = v(state) > 12.5 ? 0 : (v(state) > -0.5 ? {vdd} : v(clock))

* Tie VOUT to VIN in state 12
* The filter's clock never closes both phases, so the bench reaches C2 from
* VIN itself. The tie draws no current in any other state.
Btie vin vout I = (v(state) > 11.5 && v(state) < 12.5) ? v(vin) - v(vout) : 0

* The filter
Xdut vdd vss vin vout clk trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 rs_sclpf

* Hold one trim switch apart across the supply
* A second instance of the kit cell, its gate on, between a level and the
* same level 1 mV higher gives the switch's resistance at that level.
Vlevel level 0 0.2
Ecopy copy 0 level 0 1
Vdrop above copy 0.001
Xreplica level above vdd vdd vss rs_trim_switch

* Start the output at the input's first level
.ic v(vout)=0.1

.control
* Read the plate's capacitance in every state
* The admittance at 100 kHz holds the switches' series resistance to well
* under 1e-4 of the capacitance.
let plate_ff = vector(14)
let step = 0
while step < 14
  alter vstate dc = step
  ac lin 1 100k 100k
  let plate_ff[step] = -imag(i(vin)) / (2 * pi * 100k) * 1e15
  let step = step + 1
end

* Subtract the all-off plate from each component and from C2
* VIN charges the phase-1 switch's input side in every state, and that side
* never shares its charge with C2, so it leaves the plate's fixed term. The
* figures stay in the constant plot, which every later plot can read.
setplot const
let vin_side_ff = plate_ff[13]
let c_off_ff = plate_ff[0] - vin_side_ff
let c0_ff = plate_ff[1] - plate_ff[0]
let c1_ff = plate_ff[2] - plate_ff[0]
let c2_component_ff = plate_ff[3] - plate_ff[0]
let c3_ff = plate_ff[4] - plate_ff[0]
let c4_ff = plate_ff[5] - plate_ff[0]
let c5_ff = plate_ff[6] - plate_ff[0]
let c6_ff = plate_ff[7] - plate_ff[0]
let c7_ff = plate_ff[8] - plate_ff[0]
let c8_ff = plate_ff[9] - plate_ff[0]
let c9_ff = plate_ff[10] - plate_ff[0]
let c10_ff = plate_ff[11] - plate_ff[0]
let c2_ff = plate_ff[12] - plate_ff[0]
print vin_side_ff c_off_ff c0_ff c1_ff c2_component_ff c3_ff c4_ff c5_ff c6_ff c7_ff c8_ff c9_ff c10_ff c2_ff

* Step the input at two codes
* Code 38 is the nominal assembly of mid-code, components 1, 2 and 5 for
* 32 units, and code 2047 turns on all 11 components. VOUT is read after
* n transfers at (n + 1) us + 965 ns, 15 ns after CLK rises, where phase 2
* has opened, and three reads four transfers apart give a whatever the
* offset that the switches inject each clock.
let codes = vector(2)
let codes[0] = 38
let codes[1] = 2047
let fraction = vector(2)
let settle_one = vector(2)
let settle_two = vector(2)
alter vstate dc = -1
option method=gear reltol=1e-5 abstol=1e-15 vntol=1e-9
let index = 0
while index < 2
  alter vcode dc = codes[index]
  tran 1n 12u 0 1n
  meas tran out2 find v(vout) at=2.965u
  meas tran out6 find v(vout) at=6.965u
  meas tran out10 find v(vout) at=10.965u
  let fraction[index] = 1 - ((out10 - out6) / (out6 - out2)) ^ 0.25

  * Read how far the largest component settles in each phase
  * Component 5 of 26 units lies on both codes. Phase 1 of the second clock
  * takes it from the old output to the stepped input, and phase 2 shares
  * it with VOUT. Each read comes just before the CLK edge that ends its
  * phase, since the phase itself ends a few ns after the edge.
  meas tran bank_start find v(xdut.bank5) at=0.95u
  meas tran input find v(vin) at=1.449u
  meas tran bank_one find v(xdut.bank5) at=1.449u
  meas tran bank_shared find v(xdut.bank5) at=1.45u
  meas tran out_shared find v(vout) at=1.45u
  meas tran bank_two find v(xdut.bank5) at=1.949u
  meas tran out_two find v(vout) at=1.949u
  let settle_one[index] = abs(input - bank_one) / abs(input - bank_start) * 100
  let settle_two[index] = abs(bank_two - out_two) / abs(bank_shared - out_shared) * 100
  let index = index + 1
end

* Predict each code's corner from the measured capacitances
let fs_khz = 1000
let c1_mid_ff = c_off_ff + c1_ff + c2_component_ff + c5_ff
let c1_full_ff = c_off_ff + c0_ff + c1_ff + c2_component_ff + c3_ff + c4_ff + c5_ff + c6_ff + c7_ff + c8_ff + c9_ff + c10_ff
let fc_mid_predicted_khz = fs_khz / (2 * pi) * ln(1 + c1_mid_ff / c2_ff)
let fc_full_predicted_khz = fs_khz / (2 * pi) * ln(1 + c1_full_ff / c2_ff)

* Measure each code's corner from the transient
let a_mid = fraction[0]
let a_full = fraction[1]
let fc_mid_khz = -fs_khz / (2 * pi) * ln(1 - a_mid)
let fc_full_khz = -fs_khz / (2 * pi) * ln(1 - a_full)
let fc_mid_err_pct = (fc_mid_predicted_khz / fc_mid_khz - 1) * 100
let fc_full_err_pct = (fc_full_predicted_khz / fc_full_khz - 1) * 100
let fs_over_fc_mid = fs_khz / fc_mid_khz
let settle_one_pct = vecmax(settle_one)
let settle_two_pct = vecmax(settle_two)

* Print the figures
print c1_mid_ff c1_full_ff a_mid a_full fc_mid_khz fc_mid_predicted_khz fc_mid_err_pct
print fc_full_khz fc_full_predicted_khz fc_full_err_pct fs_over_fc_mid settle_one_pct settle_two_pct

* Sweep the replica switch from 0.1 V to 1 V
dc vlevel 0.1 1.0 0.1
let switch_kohm = 0.001 / abs(i(vdrop)) / 1000
let switch_kohm_0v1 = switch_kohm[0]
let switch_kohm_0v2 = switch_kohm[1]
let switch_kohm_0v3 = switch_kohm[2]
let switch_kohm_0v6 = switch_kohm[5]
print switch_kohm_0v1 switch_kohm_0v2 switch_kohm_0v3 switch_kohm_0v6
.endc
.end
