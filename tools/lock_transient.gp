set terminal pngcairo noenhanced size 900,560 font ",10"
set output out
set title "Lock transient at tt, N = 16, whole loop on transistors (noiseless)"
set xlabel "reference cycle"
set ylabel "phase error at the detector (ps)"
set y2label "logic status"
set y2range [-0.2:3.5]
set y2tics ("unlocked" 0, "locked" 1, "wide" 1.5, "tracking" 2.5)
set grid
set key top right
set arrow from graph 0, first 10 to graph 1, first 10 nohead dt 2 lc rgb "gray40"
set arrow from graph 0, first -10 to graph 1, first -10 nohead dt 2 lc rgb "gray40"
plot \
  table using 1:3 with linespoints pt 7 ps 0.5 lw 1.5 lc rgb "black" title "divided edge minus reference edge", \
  table using 1:4 axes x1y2 with steps lw 1.5 lc rgb "blue" title "lock", \
  table using 1:($5 + 1.5) axes x1y2 with steps lw 1.5 lc rgb "red" title "gear"
