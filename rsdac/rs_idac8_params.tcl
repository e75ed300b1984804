# rs_idac8 block parameters
#
# The netlist writer and the layout generators both read this file, so a size
# changes in one place only. Sizes are in um. M1 is the shortest 0.42 um wide
# device that rsdac size finds for a current mismatch of 16 % at 27 C.

# Select the kit
kit sky130

# Size the unit cell
param unit_m1_w 0.42
param unit_m1_l 1.18
param unit_m2_w 3.0
param unit_m2_l 0.5
param unit_m3_w 0.42
param unit_m3_l 0.15

# Size the reference composite
# Three chains hold four devices and the last chain holds five, so the
# composite sinks 5 % less than a unit at the same bias. That offsets most of
# the extra current of a series stack in weak inversion without a drift over
# temperature. The devices keep the unit's W and take an L 1 % longer, which
# centres the unit-to-reference ratio between -40 C and 85 C.
param ref_last_chain 5
param ref_m1_w 0.42
param ref_m1_l 1.19
param ref_cascode_w 1.5
param ref_cascode_l 0.5

# Size the VBC branch
# The copy devices take the unit's M1 size, with VBN on the gate and no cascode,
# so that the branch starts from VBC at 0 V.
param vbc_copy_count 3
param vbc_pfet_w 1.0
param vbc_pfet_l 2.0
param vbc_diode_w 0.8
param vbc_diode_l 0.5

# Set the array floor plan
# The core holds 24 x 12 slots of the unit's footprint, about square at a
# 5.0 um x 10.1 um cell. The ten references take two slots each.
param array_columns 24
param array_rows 12
param ref_count 10
