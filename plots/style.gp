set terminal pngcairo size 640,400 font "DejaVu Sans,9" linewidth 1.2 noenhanced
set output output
set grid lc rgb "#dddddd"
set border lc rgb "#444444"
set key box lc rgb "#bbbbbb" opaque
set linetype 1 lc rgb "#1f4e9c" lw 1.5
set linetype 2 lc rgb "#c0392b" lw 1.5
set linetype 3 lc rgb "#2e8b57" lw 1.5
set linetype 4 lc rgb "#d08c00" lw 1.5
set linetype 5 lc rgb "#6a3d9a" lw 1.5
set linetype 6 lc rgb "#222222" lw 1.5
