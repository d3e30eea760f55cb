load "plots/style.gp"

set title sprintf("Pulse at OUT on a 100 pF pad, shapes bench, tt, %s, extracted core", date)
set xlabel "time from the centre of the charge (ns)"
set ylabel "OUT above its baseline (mV)"
set xrange [-20:480]
set key top right reverse Left

plot folder."/shape_physics_low.txt" skip 1 using 1:2 with lines lt 1 title "physics, 1 pC, low gain", \
     folder."/shape_physics_high.txt" skip 1 using 1:2 with lines lt 2 title "physics, 1 pC, high gain", \
     folder."/shape_test_low.txt" skip 1 using 1:2 with lines lt 3 title "test, 100 fC, low gain", \
     folder."/shape_test_high.txt" skip 1 using 1:2 with lines lt 4 title "test, 100 fC, high gain"
