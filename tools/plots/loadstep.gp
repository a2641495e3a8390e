# ----------------------------------------------------------------------------
# loadstep.gp  draws doc/loadstep.png from the loadstep bench's wrdata output
# ----------------------------------------------------------------------------
# gnuplot -c tools/plots/loadstep.gp RUN_FOLDER, from the project root

load "tools/plots/style.gp"
data = ARG1 . "/loadstep.txt"
set output "doc/loadstep.png"

# Edges of loadstep.sp, each 1 us long
rise_us = 30
fall_us = 60

set yrange [1.34:1.48]
set ytics 0.02
set format y "%.2f"
set xtics 1
set mxtics 2
unset key
set xlabel "Time after the edge starts (µs)"
set multiplot layout 1,2 title "Load step in 1 µs, tt (1.8 V, 27 °C)"

# Rising load
set ylabel "Output voltage (V)"
set title "0.5 to 5 mA"
plot [-1:5] data using ($1 * 1e6 - rise_us):2 with lines ls 1 notitle

# Falling load
set ylabel ""
set title "5 to 0.5 mA"
plot [-1:5] data using ($1 * 1e6 - fall_us):2 with lines ls 2 notitle

unset multiplot
