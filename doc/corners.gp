set terminal pngcairo size 640,400 font ",10"
set termoption noenhanced
set title "40,000 electrons, extracted core in the chain"
set output "doc/corners.png"
set xlabel "time after the charge edge (us)"
set ylabel "out less its baseline (mV)"
set xrange [-1:10]
set grid
set key top right
runs = "build/signoff/hunshape/spec/pulse"

# baseline from the first sample, which lies before the edge
first(file) = system(sprintf("awk 'NR==2 {print $2}' %s", file))
path(corner, range) = sprintf("%s/%s_rng_%d/pulse.dat", runs, corner, range)
plot for [corner in "ss_cold tt ff_hot"] path(corner, 0) every ::1 \
         using (($1 - 5e-6) * 1e6):(($2 - first(path(corner, 0))) * 1e3) with lines lw 2 title corner." 2 us", \
     for [corner in "ss_cold tt ff_hot"] path(corner, 1) every ::1 \
         using (($1 - 1.25e-6) * 1e6):(($2 - first(path(corner, 1))) * 1e3) with lines lw 2 dt 2 title corner." 0.5 us"
