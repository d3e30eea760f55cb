load "plots/style.gp"

set multiplot title sprintf("Physics mode, low gain, 100 pF pad, transfer bench, tt, %s, extracted core", date)

set lmargin 10
set rmargin 3
set xrange [0:6.2]
set format x ""
set size 1, 0.6
set origin 0, 0.36
set bmargin 0.5
set ylabel "peak at OUT (mV)"
set key top left reverse Left
plot data skip 1 using 1:3 with lines lt 6 dt 2 title "least-squares line", \
     data skip 1 using 1:2 with points lt 1 pt 7 ps 0.8 title "peak"

set size 1, 0.36
set origin 0, 0
set tmargin 0.5
set bmargin 3.5
set format x "%g"
set xlabel "charge (pC)"
set ylabel "deviation (% of 6 pC)"
set ytics 0.05
unset key
plot data skip 1 using 1:4 with linespoints lt 2 pt 7 ps 0.8

unset multiplot
