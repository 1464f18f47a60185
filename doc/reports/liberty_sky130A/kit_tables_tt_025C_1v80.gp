if (strstrt(GPVAL_TERMINALS, 'pngcairo') > 0) {
    set terminal pngcairo size 800,520
} else {
    set terminal png size 800,520
}
set termoption noenhanced
set output '/work/main/doc/reports/liberty_sky130A/kit_tables_tt_025C_1v80.png'
set title 'sky130A tt_025C_1v80: delays and slews against the kit''s tables'
set xlabel 'error against the kit table (%)'
set ylabel 'entries'
set grid
set style fill solid 0.6
set boxwidth 1.8
set arrow from -7.55669, graph 0 to -7.55669, graph 1 nohead lw 2 lc rgb '#d62728'
set label 'median |error| 9.6%, signed median -7.6%, 7 beyond 60% not drawn' at graph 0.02, graph 0.95 tc rgb '#d62728'
plot '/work/main/doc/reports/liberty_sky130A/kit_tables_tt_025C_1v80.dat' using 1:2 with boxes lc rgb '#1f77b4' notitle
unset output
