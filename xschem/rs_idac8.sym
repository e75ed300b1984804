v {xschem version=3.4.7 file_version=1.2
* rs_idac8 symbol
* The pins follow the block's .subckt: VDD, VSS, IREF, IOUT, then SEL[14]
* down to SEL[0]. The subcircuit comes from build/netlist/rs_idac8.spice,
* which a testbench includes; the block has no xschem schematic.
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
block=rs_idac8
description="8-bit current-sink DAC of 255 units of 100 nA in 15 UN components; SEL[k] turns component k on, and nominal full scale is 25.5 uA into IOUT from a 1 uA IREF"
}
V {}
S {}
E {}
L 4 -120 -180 120 -180 {}
L 4 120 -180 120 200 {}
L 4 120 200 -120 200 {}
L 4 -120 200 -120 -180 {}
L 4 0 -200 0 -180 {}
L 4 0 200 0 220 {}
L 4 -140 -150 -120 -150 {}
L 4 120 0 140 0 {}
L 4 -140 -110 -120 -110 {}
L 4 -140 -90 -120 -90 {}
L 4 -140 -70 -120 -70 {}
L 4 -140 -50 -120 -50 {}
L 4 -140 -30 -120 -30 {}
L 4 -140 -10 -120 -10 {}
L 4 -140 10 -120 10 {}
L 4 -140 30 -120 30 {}
L 4 -140 50 -120 50 {}
L 4 -140 70 -120 70 {}
L 4 -140 90 -120 90 {}
L 4 -140 110 -120 110 {}
L 4 -140 130 -120 130 {}
L 4 -140 150 -120 150 {}
L 4 -140 170 -120 170 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
B 5 -142.5 -152.5 -137.5 -147.5 {name=IREF dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=IOUT dir=out}
B 5 -142.5 -112.5 -137.5 -107.5 {name=SEL[14] dir=in}
B 5 -142.5 -92.5 -137.5 -87.5 {name=SEL[13] dir=in}
B 5 -142.5 -72.5 -137.5 -67.5 {name=SEL[12] dir=in}
B 5 -142.5 -52.5 -137.5 -47.5 {name=SEL[11] dir=in}
B 5 -142.5 -32.5 -137.5 -27.5 {name=SEL[10] dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=SEL[9] dir=in}
B 5 -142.5 7.5 -137.5 12.5 {name=SEL[8] dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=SEL[7] dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=SEL[6] dir=in}
B 5 -142.5 67.5 -137.5 72.5 {name=SEL[5] dir=in}
B 5 -142.5 87.5 -137.5 92.5 {name=SEL[4] dir=in}
B 5 -142.5 107.5 -137.5 112.5 {name=SEL[3] dir=in}
B 5 -142.5 127.5 -137.5 132.5 {name=SEL[2] dir=in}
B 5 -142.5 147.5 -137.5 152.5 {name=SEL[1] dir=in}
B 5 -142.5 167.5 -137.5 172.5 {name=SEL[0] dir=in}
T {@symname} -60 -230 0 0 0.3 0.3 {}
T {@name} 125 -200 0 0 0.2 0.2 {}
T {VDD} -12 -176 0 0 0.2 0.2 {}
T {VSS} -12 180 0 0 0.2 0.2 {}
T {IREF} -115 -156 0 0 0.2 0.2 {}
T {IOUT} 115 -6 0 1 0.2 0.2 {}
T {SEL[14]} -115 -116 0 0 0.2 0.2 {}
T {SEL[13]} -115 -96 0 0 0.2 0.2 {}
T {SEL[12]} -115 -76 0 0 0.2 0.2 {}
T {SEL[11]} -115 -56 0 0 0.2 0.2 {}
T {SEL[10]} -115 -36 0 0 0.2 0.2 {}
T {SEL[9]} -115 -16 0 0 0.2 0.2 {}
T {SEL[8]} -115 4 0 0 0.2 0.2 {}
T {SEL[7]} -115 24 0 0 0.2 0.2 {}
T {SEL[6]} -115 44 0 0 0.2 0.2 {}
T {SEL[5]} -115 64 0 0 0.2 0.2 {}
T {SEL[4]} -115 84 0 0 0.2 0.2 {}
T {SEL[3]} -115 104 0 0 0.2 0.2 {}
T {SEL[2]} -115 124 0 0 0.2 0.2 {}
T {SEL[1]} -115 144 0 0 0.2 0.2 {}
T {SEL[0]} -115 164 0 0 0.2 0.2 {}
