set terminal pngcairo size 960,400 font ",10"
set output "doc/pileup.png"
set multiplot layout 1,2

set title "out under a Poisson train, 200 us after 8 ms of settling"
set xlabel "time (us)"
set ylabel "out (mV)"
set grid
set key top right
set xrange [0:200]
plot "build/pileup/train_2us.excerpt" using ($1 * 1e6):($2 * 1e3) with lines lw 1 title "2 us range, 31 kHz", \
     "build/pileup/train_0p5us.excerpt" using ($1 * 1e6):($2 * 1e3 + 400) with lines lw 1 title "0.5 us range, 100 kHz, +400 mV"

set autoscale x
set title "baseline shift against hit rate"
set xlabel "hit rate (kHz)"
set ylabel "baseline shift (mV)"
set logscale x
set key bottom left
plot "build/pileup/count_rate.txt" every ::1 using 2:(strcol(1) eq "2us" ? $6 : NaN) with linespoints lw 2 lc 1 title "2 us range, model", \
     "" every ::1 using 2:(strcol(1) eq "2us" ? $4 : NaN) with lines dt 2 lc 1 title "2 us range, rate x chain pulse area", \
     "" every ::1 using 2:(strcol(1) eq "0p5us" ? $6 : NaN) with linespoints lw 2 lc 2 title "0.5 us range, model", \
     "" every ::1 using 2:(strcol(1) eq "0p5us" ? $4 : NaN) with lines dt 2 lc 2 title "0.5 us range, rate x chain pulse area"

unset multiplot
