set terminal pngcairo size 900,560 font ",10"
set output out
set datafile separator ","
set title "DCO band ends, fine code 0 (upper) and 192 (lower), schematic"
set xlabel "band code"
set ylabel "frequency (GHz)"
set grid
set key top right
set yrange [1.5:*]
set arrow from graph 0, first 2.0 to graph 1, first 2.0 nohead dt 2 lc rgb "gray40"
set arrow from graph 0, first 4.0 to graph 1, first 4.0 nohead dt 2 lc rgb "gray40"
plot \
  dir."/tt/tuning.csv"      using 1:($2 == 0 ? $3/1e9 : 1/0)   with lines lw 2 lc rgb "black"  title "tt", \
  dir."/tt/tuning.csv"      using 1:($2 == 192 ? $3/1e9 : 1/0) with lines lw 2 lc rgb "black"  notitle, \
  dir."/ss_hot/tuning.csv"  using 1:($2 == 0 ? $3/1e9 : 1/0)   with lines lw 2 lc rgb "red"    title "ss_hot", \
  dir."/ss_hot/tuning.csv"  using 1:($2 == 192 ? $3/1e9 : 1/0) with lines lw 2 lc rgb "red"    notitle, \
  dir."/ff_cold/tuning.csv" using 1:($2 == 0 ? $3/1e9 : 1/0)   with lines lw 2 lc rgb "blue"   title "ff_cold", \
  dir."/ff_cold/tuning.csv" using 1:($2 == 192 ? $3/1e9 : 1/0) with lines lw 2 lc rgb "blue"   notitle
