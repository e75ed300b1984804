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

# Size the antenna diodes on the SEL lines
# Each core row's SEL track carries a row diode where it meets its trunk
# line, and each trunk line a foot diode near its pin. The kit's rule allows
# a met1 to met3 sidewall ratio of 400 without a diode and 2,609 + 400 per
# um2 of diode beyond 0.0225 um2 with one. A row track needs 0.018 um2 at
# the met2 step; the whole line needs 2.49 um2 at the met3 step on a single
# gate, against 3.78 um2 from twelve row diodes and the foot diode.
param antenna_row_w 0.45
param antenna_row_l 0.45
param antenna_foot_w 0.45
param antenna_foot_l 3.0
