set terminal pngcairo size 960,560 font ",10"
set output "doc/timing.png"
set multiplot layout 3,1 title "a microcontroller's read at tt, 0.5 us range, code 0: 4,000 and 40,000 electrons"

set lmargin 10
set grid
set xrange [0:*]
set format x ""
set ylabel "mV"
set key top right
plot "build/timing/hold.dat" every ::1 using ($1 * 1e6):($2 * 1e3) with lines lw 2 title "out", \
     "" every ::1 using ($1 * 1e6):($3 * 1e3) with lines lw 2 title "held"

set ylabel "hit (V)"
set yrange [-0.2:2]
plot "" every ::1 using ($1 * 1e6):4 with lines lw 2 lc 3 notitle

set format x "%g"
set xlabel "time (us)"
set ylabel "release (V)"
plot "" every ::1 using ($1 * 1e6):6 with lines lw 2 lc 4 notitle

unset multiplot
