# Histogram of the crowbar share of the cycle's internal energy, per output edge, from the CSV
# that `uvix report-xc` writes. Run by `make report`: gnuplot -e "csv='...'; png='...'" reports/histogram.gp
set datafile separator ","
set terminal pngcairo size 800,480 noenhanced
set output png
set title "Crowbar share of the cycle's internal energy, inverters at tt_025C_1v80"
set xlabel "share of rise_power + fall_power at the same slew and load"
set ylabel "table points"
set style fill solid 0.5 border -1
set boxwidth 0.045
set xrange [-0.05:1.05]
bin(x) = 0.05 * floor(x / 0.05) + 0.025
plot csv using (stringcolumn(4) eq "rise" ? bin($11) : 1/0):(1.0) smooth frequency with boxes title "output rise", \
     csv using (stringcolumn(4) eq "fall" ? bin($11) + 0.01 : 1/0):(1.0) smooth frequency with boxes title "output fall"
