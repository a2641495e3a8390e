# ----------------------------------------------------------------------------
# psrr.gp  draws doc/psrr.png from the psrr bench's wrdata output
# ----------------------------------------------------------------------------
# gnuplot -c tools/plots/psrr.gp RUN_FOLDER BEFORE_FOLDER, from the project root

load "tools/plots/style.gp"
data   = ARG1 . "/psrr.txt"
before = ARG2 . "/psrr.txt"
set output "doc/psrr.png"

set logscale x
set format x "%.0s%c"
set xrange [100:10e6]
set xlabel "Frequency (Hz)"
set ylabel "Supply rejection (dB)"
set title "Supply rejection at 5 mA, tt (1.8 V, 27 °C)"
set key top right

plot 0 with lines lc rgb "#808080" dt 3 notitle, \
     data using 1:2 with lines ls 1 title "with feed-forward", \
     before using 1:2 with lines ls 2 dt 2 title "bd79f96, without"
