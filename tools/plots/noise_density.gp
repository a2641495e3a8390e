# ----------------------------------------------------------------------------
# noise_density.gp  draws doc/noise_density.png from the noise bench's wrdata output
# ----------------------------------------------------------------------------
# gnuplot -c tools/plots/noise_density.gp RUN_FOLDER, from the project root

load "tools/plots/style.gp"
data = ARG1 . "/noise_density.txt"
set output "doc/noise_density.png"

# Running integral
# noise_density.txt holds V^2/Hz, because noise.sp sets sqrnoise. Each
# interval is integrated as a power law, as ngspice integrates its own
# total, so the last point agrees with vn_uvrms within 0.01%.
exponent(f0, s0, f1, s1) = log(s1 / s0) / log(f1 / f0)
power_law(f0, s0, f1, s1, k) = abs(k + 1) < 1e-9 ? s0 * f0 * log(f1 / f0) \
    : s0 * f0 / (k + 1) * ((f1 / f0) ** (k + 1) - 1)
interval(f0, s0, f1, s1) = f0 <= 0 ? 0 \
    : power_law(f0, s0, f1, s1, exponent(f0, s0, f1, s1))
accumulate(f, s) = (power = power + interval(last_f, last_s, f, s), \
    last_f = f, last_s = s, sqrt(power) * 1e6)

power = 0; last_f = 0; last_s = 0
stats data using 1:(accumulate($1, $2)) nooutput
total_uvrms = sqrt(power) * 1e6

# Axes
set logscale x
set format x "%.0s%c"
set logscale y
set xrange [10:100e3]
set xlabel "Frequency (Hz)"
set ylabel "Output noise density (nV/√Hz)"
set format y "%g"
set y2label "Output noise from 10 Hz (µVrms)"
set y2range [0:*]
set y2tics
set ytics nomirror
set title "Output noise at 1 mA, tt (1.8 V, 27 °C)"
set key top center

power = 0; last_f = 0; last_s = 0
plot data using 1:(sqrt($2) * 1e9) axes x1y1 with lines ls 1 \
         title "Density (left)", \
     data using 1:(accumulate($1, $2)) axes x1y2 with lines ls 2 \
         title sprintf("Integral (right), %.1f µVrms at 100 kHz", total_uvrms)
