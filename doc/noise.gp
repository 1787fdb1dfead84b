set terminal pngcairo size 640,400 font ",10"
set output "doc/noise.png"
set xlabel "frequency (Hz)"
set ylabel "output noise density (nV/rtHz)"
set logscale xy
set format x "10^{%L}"
set format y "10^{%L}"
set xrange [1:1e8]
set grid
set key top right
plot "build/noise/rng0.dat" every ::1 using 1:($2 * 1e9) with lines lw 2 title "2 us range", \
     "build/noise/rng1.dat" every ::1 using 1:($2 * 1e9) with lines lw 2 title "0.5 us range"
