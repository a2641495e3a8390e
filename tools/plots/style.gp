# ----------------------------------------------------------------------------
# style.gp  terminal and line styles of the datasheet plots
# ----------------------------------------------------------------------------

set encoding utf8
set terminal pngcairo size 640,400 font "DejaVu Sans,10" linewidth 1.2 noenhanced

set grid xtics ytics mxtics lt 1 lc rgb "#dddddd" lw 0.8, lt 1 lc rgb "#eeeeee" lw 0.6
set border lw 1
set key top right box opaque samplen 2 spacing 1.1
set tics out nomirror

set style line 1 lc rgb "#1f4e99" lw 1.8
set style line 2 lc rgb "#c0392b" lw 1.8
set style line 3 lc rgb "#2e8b57" lw 1.8
