# Datasheet curves from the tables that scripts/plots.tcl writes
# gnuplot -e "tables='build/plots/tables'; out='doc'" scripts/plots.gp

set terminal pngcairo size 900,330 font "sans,9" noenhanced
set grid
set key bottom left

# loss, return loss and isolation against frequency
set output out.'/sparam.png'
set multiplot layout 1,3
set xlabel 'frequency (GHz)'
set xrange [0:20]
set title 'insertion loss, worst selection'
set ylabel 'dB'
set key top left
plot for [corner in 'tt ss_hot ff_cold'] tables.'/sparam_'.corner.'.txt' using 1:2 with lines title corner
set title 'return loss at rfc, worst selection'
set key bottom left
plot for [corner in 'tt ss_hot ff_cold'] tables.'/sparam_'.corner.'.txt' using 1:3 with lines title corner
set title 'isolation, worst throw'
set key top right
plot for [corner in 'tt ss_hot ff_cold'] tables.'/sparam_'.corner.'.txt' using 1:4 with lines title corner
unset multiplot

# gain against input power at 5 GHz
set terminal pngcairo size 500,330 font "sans,9" noenhanced
set output out.'/gain.png'
set xrange [*:*]
set title 'rfc to rf1 at 5 GHz, extracted core, tt'
set xlabel 'available input power (dBm)'
set ylabel 'gain (dB)'
set key bottom left
plot tables.'/gain_tt.txt' using 1:2 with linespoints pointtype 7 pointsize 0.5 title 'gain'

# switching transient: series gates and the throws' transmission
set terminal pngcairo size 900,500 font "sans,9" noenhanced
set output out.'/switching.png'
set multiplot layout 2,1
set xrange [0:*]
set title 'series gates, whole circuit at tt'
set xlabel ''
set ylabel 'V'
set yrange [-0.1:1.4]
set key outside right top
plot for [throw=1:4] tables.'/switching_tt.txt' using 1:(column(throw + 1)) with lines title 'gate_ser'.throw
set title 'transmission of each throw at 2.5 GHz, per carrier period'
set xlabel 'time (ns)'
set ylabel 'dB'
set yrange [-80:5]
plot for [throw=1:4] tables.'/switching_tt.txt' using 1:(column(throw + 5)) with lines title 'rf'.throw
unset multiplot
