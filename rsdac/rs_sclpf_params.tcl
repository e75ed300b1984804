# rs_sclpf filter parameters
#
# The netlist writer reads this file, so a size changes in one place only.
# Sizes are in um.

# Select the kit
kit sky130

# Size the bank's unit
# rsdac size clamps the unit at the kit's smallest capm plate, since even
# that plate matches far better than the engine study's target.
param unit_w 1.0
param unit_l 1.0

# Group the bank
# The UN set at N0 = 6 holds 11 components of 63 units.
param bank_bits 6

# Build C2 from the bank's unit
# The count puts the corner at mid-code, the plate's fixed term and 32 units,
# at fs / 50.05 in the one-corner trim bench at tt. A unit more or less
# moves fs / fc by about 0.18.
param c2_units 268

# Give the diffusions their length
# Each drain and source takes 0.29 um beyond the gate, as the kit's
# schematic symbols assume, so that the junctions load the plate.
param junction_length 0.29

# Size the trim switches
# Each trim switch sees its own component alone, at most 26 units, and the
# least width settles it. The netlist writer gives every gate the
# low-threshold nfet, which settles at the top of the signal range at ss,
# -40 C and 1.14 V even with a sample's threshold mismatch.
param trim_n_w 0.42
param trim_n_l 0.15
param trim_p_w 0.42
param trim_p_l 0.15

# Size the phase switches
# Each phase switch carries the whole bank. The width is the narrowest on a
# 0.05 um grid that left phase 1 within 0.01 % of a step over the signal
# range at ss, -40 C and 1.14 V with the standard nfet, a tenth of the 0.1 %
# that a phase must meet. The low-threshold nfet settles it further.
param phase_n_w 0.5
param phase_n_l 0.15
param phase_p_w 0.5
param phase_p_l 0.15

# Size the gate inverters
param inverter_n_w 0.42
param inverter_n_l 0.15
param inverter_p_w 0.84
param inverter_p_l 0.15

# Size the clock generator
# Two cross-coupled NOR gates make the phases from CLK, and each phase comes
# back to the other gate through a chain of delay stages, an even count.
# The first stage of a pair pulls down through a long nfet and the second
# pulls up through a long pfet, so the chain delays each phase's rise and
# barely its fall. The gap between the phases is that rise delay, 14 ns at
# ff, 1.26 V and 85 C, where it is least.
param clock_stages 2
param clock_delay_n_w 0.42
param clock_delay_n_l 6.0
param clock_delay_p_w 0.42
param clock_delay_p_l 6.0

# Set the array's floor plan
# The 63 bank units and the 268 units of C2 fill a core of 24 columns and
# 14 rows in common centroid, with 5 tied-off units, inside a ring of
# tied-off units. At most five nets share a row, which sets the height of
# the channel under each row.
param array_columns 24
param array_rows 14
