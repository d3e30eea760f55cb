load "plots/style.gp"

set title sprintf("ENC in test mode against the pad, enc_pad bench, tt, %s, extracted core", date)
set xlabel "pad capacitance (pF)"
set ylabel "ENC (fC)"
set xrange [10:130]
set yrange [0:0.7]
set key bottom right
set arrow from 10, 0.6 to 130, 0.6 nohead lc rgb "#888888" dt 2
set label "enc_test limit, 0.6 fC at 100 pF" at 14, 0.625 tc rgb "#666666" noenhanced

plot data skip 1 using 1:2 with linespoints lt 1 pt 7 title "low gain", \
     data skip 1 using 1:3 with linespoints lt 2 pt 5 title "high gain"
