# ----------------------------------------------------------------------------
# startup.gp  draws doc/startup.png from the startup bench's wrdata output
# ----------------------------------------------------------------------------
# gnuplot -c tools/plots/startup.gp RUN_FOLDER, from the project root

load "tools/plots/style.gp"
set output "doc/startup.png"

# Enable rises at 1 us in startup.sp, and the plot ends before it falls
enable_us = 1

set xrange [-1:25]
set yrange [-0.1:1.6]
set xtics 5
set ytics 0.2
set format y "%.1f"
set xlabel "Time after enable (µs)"
set ylabel "Output voltage (V)"
set title "Start-up into resistive loads, tt (1.8 V, 27 °C)"
set key bottom right title "Load at 1.4 V"

set arrow from 0, graph 0 to 0, graph 1 nohead lc rgb "#808080" dt 3

plot ARG1 . "/startup_50u.txt" using ($1 * 1e6 - enable_us):2 with lines ls 1 title "50 µA", \
     ARG1 . "/startup_1m.txt"  using ($1 * 1e6 - enable_us):2 with lines ls 3 title "1 mA", \
     ARG1 . "/startup_5m.txt"  using ($1 * 1e6 - enable_us):2 with lines ls 2 title "5 mA"
