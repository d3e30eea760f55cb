load "plots/style.gp"

set multiplot title sprintf("Wake-up, physics mode, 100 pF pad, wake_trace bench, tt, %s, extracted core", date)

set lmargin 11
set rmargin 3
set xrange [0:3.5]
set format x ""
set size 1, 0.5
set origin 0, 0.44
set bmargin 0.5
set yrange [-0.5:11.0]
set ytics ("READY" 0.6, "HOLD" 2.4, "RESET" 4.2, "PRECHARGE" 6.0, "ENABLE" 7.8, "WAKE" 9.6)
set grid noytics
unset key
dvdd = 1.2
plot data skip 1 using 1:($2/dvdd*1.2 + 9.0) with lines lt 6, \
     data skip 1 using 1:($3/dvdd*1.2 + 7.2) with lines lt 1, \
     data skip 1 using 1:($4/dvdd*1.2 + 5.4) with lines lt 3, \
     data skip 1 using 1:($5/dvdd*1.2 + 3.6) with lines lt 4, \
     data skip 1 using 1:($6/dvdd*1.2 + 1.8) with lines lt 5, \
     data skip 1 using 1:($7/dvdd*1.2) with lines lt 2

set size 1, 0.44
set origin 0, 0
set tmargin 0.5
set bmargin 3.5
set format x "%g"
set xlabel "time (us)"
set ylabel "OUT (V)"
set label "1 pC" at 3.06, 1.45
set autoscale y
set ytics auto
set grid ytics
plot data skip 1 using 1:8 with lines lt 1

unset multiplot
