v {xschem version=3.4.7 file_version=1.2
* rs_idac8 dc testbench
* The dc bench's operating point as a schematic: every SEL line high, IOUT
* held at 0.6 V, and IREF fed from a source that cannot rise above VDD.
}
G {}
K {}
V {}
S {}
E {}
T {rs_idac8 full scale: all SEL high, IOUT at 0.6 V, tt and 27 C} -700 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/corner.sym} -700 280 0 0 {name=CORNER only_toplevel=true corner=tt}
C {code_shown.sym} -420 240 0 0 {name=bench only_toplevel=false value="
* Include the block's schematic netlists from the project's root
.include build/netlist/rs_unit.spice
.include build/netlist/rs_unit_dummy.spice
.include build/netlist/rs_ref.spice
.include build/netlist/rs_vbc.spice
.include build/netlist/rs_idac8.spice
.temp 27

.control
* Solve as the dc bench does
option noopiter reltol=1e-5
set numdgt=10
op
let ifs_ua = -i(vout) * 1e6
let itotal_ua = i(vvss) * 1e6
print ifs_ua itotal_ua
.endc
"}
C {vsource.sym} -700 -100 0 0 {name=Vdd value=1.2 savecurrent=false}
C {vsource.sym} -550 -100 0 0 {name=Vvss value=0 savecurrent=false}
C {vsource.sym} -400 -100 0 0 {name=Vsel value=1.2 savecurrent=false}
C {bsource.sym} -700 150 0 0 {name=Bref VAR=I FUNC="1u * (1 - exp(-max(v(vdd) - v(iref), 0) / 0.05))" m=1}
C {vsource.sym} 400 0 0 0 {name=Vout value=0.6 savecurrent=false}
C {rs_idac8.sym} 0 0 0 0 {name=xdut}
C {gnd.sym} -700 -70 0 0 {name=l1 lab=GND}
C {gnd.sym} -550 -70 0 0 {name=l2 lab=GND}
C {gnd.sym} -400 -70 0 0 {name=l3 lab=GND}
C {gnd.sym} 400 30 0 0 {name=l4 lab=GND}
C {lab_pin.sym} -700 -130 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -550 -130 0 0 {name=p2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 -130 0 0 {name=p3 sig_type=std_logic lab=sel}
C {lab_pin.sym} -700 120 0 0 {name=p4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -700 180 0 0 {name=p5 sig_type=std_logic lab=iref}
C {lab_pin.sym} 400 -30 0 0 {name=p6 sig_type=std_logic lab=iout}
C {lab_pin.sym} 0 -200 0 0 {name=p7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 220 0 0 {name=p8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 -150 0 0 {name=p9 sig_type=std_logic lab=iref}
C {lab_pin.sym} 140 0 0 1 {name=p10 sig_type=std_logic lab=iout}
C {lab_pin.sym} -140 -110 0 0 {name=p11 sig_type=std_logic lab=sel}
C {lab_pin.sym} -140 -90 0 0 {name=p12 sig_type=std_logic lab=sel}
C {lab_pin.sym} -140 -70 0 0 {name=p13 sig_type=std_logic lab=sel}
C {lab_pin.sym} -140 -50 0 0 {name=p14 sig_type=std_logic lab=sel}
C {lab_pin.sym} -140 -30 0 0 {name=p15 sig_type=std_logic lab=sel}
C {lab_pin.sym} -140 -10 0 0 {name=p16 sig_type=std_logic lab=sel}
C {lab_pin.sym} -140 10 0 0 {name=p17 sig_type=std_logic lab=sel}
C {lab_pin.sym} -140 30 0 0 {name=p18 sig_type=std_logic lab=sel}
C {lab_pin.sym} -140 50 0 0 {name=p19 sig_type=std_logic lab=sel}
C {lab_pin.sym} -140 70 0 0 {name=p20 sig_type=std_logic lab=sel}
C {lab_pin.sym} -140 90 0 0 {name=p21 sig_type=std_logic lab=sel}
C {lab_pin.sym} -140 110 0 0 {name=p22 sig_type=std_logic lab=sel}
C {lab_pin.sym} -140 130 0 0 {name=p23 sig_type=std_logic lab=sel}
C {lab_pin.sym} -140 150 0 0 {name=p24 sig_type=std_logic lab=sel}
C {lab_pin.sym} -140 170 0 0 {name=p25 sig_type=std_logic lab=sel}
