set terminal pngcairo noenhanced size 720,450 font ",9"
set output out
set title "Phase noise of the 4.0 GHz output at tt, N = 16, tracking gear, each source alone (model estimate)"
set label 1 "ring flicker from BSIM-CMG's default NOIA, NOIB, NOIC and EF (the ASAP7 cards give none)" at graph 0, graph -0.17 font ",7"
set label 2 "the loop is nonlinear, so the sources do not add; each run also holds the sigma-delta's deterministic part" at graph 0, graph -0.21 font ",7"
set bmargin 7
set logscale x
set xrange [1e5:1.25e8]
set format x "%.0s%c"
set xlabel "offset frequency (Hz)"
set ylabel "L(f) (dBc/Hz)"
set grid
set key bottom left font ",8" spacing 0.9
set arrow from 1e6, graph 0 to 1e6, graph 1 nohead dt 2 lc rgb "gray40"
plot \
  word(files, 1) using 1:2 with lines lw 2.5 lc rgb "black" title word(titles, 1), \
  word(files, 2) using 1:2 with lines lw 1.5 dt 2 lc rgb "gray40" title word(titles, 2), \
  for [i = 3:words(files)] word(files, i) using 1:2 with lines lw 1.5 title word(titles, i)
