# rs_idac8 placement map
# make placement-map runs this on the map that rsdac place writes.

set terminal pngcairo size 680,640 font ",9"
set output "doc/array/placement.png"
set title "rs_idac8 core, 24 x 12 slots: component index (SEL bit), R reference, D tied off" noenhanced
set label 1 "made by make placement-map (rsdac place -map, then gnuplot layout/placement.gp)" at screen 0.01, 0.02 font ",8" noenhanced
set bmargin 5
unset key
unset colorbox
set xrange [-0.5:23.5]
set yrange [-0.5:11.5]
set xtics 0, 1, 23 font ",7"
set ytics 0, 1, 11 font ",7"
set xlabel "column"
set ylabel "row"

# Colour the groups
# Fifteen components, then grey for the references and white for tied-off cells.
set palette defined (0 "#1f77b4", 1 "#aec7e8", 2 "#ff7f0e", 3 "#ffbb78", 4 "#2ca02c", \
    5 "#98df8a", 6 "#d62728", 7 "#ff9896", 8 "#9467bd", 9 "#c5b0d5", 10 "#8c564b", \
    11 "#c49c94", 12 "#e377c2", 13 "#f7b6d2", 14 "#bcbd22", 15 "#7f7f7f", 16 "#ffffff")
set cbrange [0:16]

# Stretch each slot to the cell's shape
# A cell is 5.0 um wide and 10.1 um tall, so rows are drawn twice as tall.
set size ratio 12.0 * 10.1 / (24.0 * 5.0)
plot "build/place/map.dat" using 1:2:3 with image, \
     "" using 1:2:4 with labels font ",7"
