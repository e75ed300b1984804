* rs_sclpf MIM Pelgrom bench: capacitance mismatch of cap_mim_m3_1

* Drive 2,000 plates from one ac source
* Each plate has its own zero-volt source, whose branch current gives its
* capacitance at the bench frequency. The bottom plate is grounded.
.subckt mim_ten d
Vm1 d d1 0
X1 d1 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
Vm2 d d2 0
X2 d2 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
Vm3 d d3 0
X3 d3 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
Vm4 d d4 0
X4 d4 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
Vm5 d d5 0
X5 d5 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
Vm6 d d6 0
X6 d6 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
Vm7 d d7 0
X7 d7 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
Vm8 d d8 0
X8 d8 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
Vm9 d d9 0
X9 d9 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
Vm10 d d10 0
X10 d10 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
.ends mim_ten

.subckt mim_hundred d
X1 d mim_ten
X2 d mim_ten
X3 d mim_ten
X4 d mim_ten
X5 d mim_ten
X6 d mim_ten
X7 d mim_ten
X8 d mim_ten
X9 d mim_ten
X10 d mim_ten
.ends mim_hundred

.subckt mim_thousand d
X1 d mim_hundred
X2 d mim_hundred
X3 d mim_hundred
X4 d mim_hundred
X5 d mim_hundred
X6 d mim_hundred
X7 d mim_hundred
X8 d mim_hundred
X9 d mim_hundred
X10 d mim_hundred
.ends mim_thousand

Vd d 0 dc 0.6 ac 1
Xa d mim_thousand
Xb d mim_thousand

.control
set num_threads=1

* Read every plate at one frequency
ac lin 1 1meg 1meg
print all
.endc
.end
