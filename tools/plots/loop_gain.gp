# ----------------------------------------------------------------------------
# loop_gain.gp  draws doc/loop_gain.png from the stability bench's wrdata output
# ----------------------------------------------------------------------------
# gnuplot -c tools/plots/loop_gain.gp RUN_FOLDER, from the project root

load "tools/plots/style.gp"
light = ARG1 . "/loop_gain_50u.txt"
heavy = ARG1 . "/loop_gain_5m.txt"
set output "doc/loop_gain.png"

# Each file holds frequency, gain (dB), frequency, phase (deg)
set logscale x
set xrange [10:100e6]
set lmargin 10
set rmargin 3
set multiplot layout 2,1 title "Main loop gain, tt (1.8 V, 27 °C)"

# Gain
set ylabel "Gain (dB)"
set yrange [-60:80]
set ytics 20
set format x ""
set xlabel ""
set bmargin 0.5
set tmargin 1
set key top right title "Load"
plot 0 with lines lc rgb "#808080" dt 3 notitle, \
     light using 1:2 with lines ls 1 title "50 µA", \
     heavy using 1:2 with lines ls 2 title "5 mA"

# Phase
set ylabel "Phase (deg)"
set yrange [-270:0]
set ytics 45
set format x "%.0s%c"
set xlabel "Frequency (Hz)"
set bmargin 3.5
set tmargin 0.5
unset key
plot -180 with lines lc rgb "#808080" dt 3 notitle, \
     light using 3:4 with lines ls 1, \
     heavy using 3:4 with lines ls 2

unset multiplot
