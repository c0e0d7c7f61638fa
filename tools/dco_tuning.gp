set terminal pngcairo noenhanced size 900,560 font ",10"
set output out
set datafile separator ","
set key autotitle columnhead
set title "DCO band ends at fine code 0 (upper point) and 192 (lower point), dco bench, schematic"
set xlabel "band code"
set ylabel "frequency (GHz)"
set grid
set key top right
set yrange [1.5:*]
set arrow from graph 0, first 2.0 to graph 1, first 2.0 nohead dt 2 lc rgb "gray40"
set arrow from graph 0, first 4.0 to graph 1, first 4.0 nohead dt 2 lc rgb "gray40"
plot \
  tt      using 1:($2 == 0 ? $3/1e9 : 1/0)   with points pt 7 ps 0.6 lc rgb "black"  title "tt", \
  tt      using 1:($2 == 192 ? $3/1e9 : 1/0) with points pt 7 ps 0.6 lc rgb "black"  notitle, \
  ss_hot  using 1:($2 == 0 ? $3/1e9 : 1/0)   with points pt 7 ps 0.6 lc rgb "red"    title "ss_hot", \
  ss_hot  using 1:($2 == 192 ? $3/1e9 : 1/0) with points pt 7 ps 0.6 lc rgb "red"    notitle, \
  ff_cold using 1:($2 == 0 ? $3/1e9 : 1/0)   with points pt 7 ps 0.6 lc rgb "blue"   title "ff_cold", \
  ff_cold using 1:($2 == 192 ? $3/1e9 : 1/0) with points pt 7 ps 0.6 lc rgb "blue"   notitle
