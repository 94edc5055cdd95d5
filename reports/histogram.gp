# Histogram of the crowbar share of the cycle's internal energy, per output edge, from the bucket
# counts that `uvix report-xc` writes beside its CSV (CSV.hist), so picture and text agree.
# Run by `make report`: gnuplot -e "hist='...'; png='...'" reports/histogram.gp
set datafile separator ","
set terminal pngcairo size 800,480 noenhanced
set output png
set title "Crowbar share of the cycle's internal energy, inverters at tt_025C_1v80"
set xlabel "share of rise_power + fall_power at the same slew and load (points with Q_xc over 0.001 fC)"
set ylabel "table points"
set style fill solid 0.5 border -1
set boxwidth 0.011
set xrange [0:0.3]
plot hist every ::1 using (($1 + $2) / 2 - 0.006):3 with boxes title "output rise", \
     hist every ::1 using (($1 + $2) / 2 + 0.006):4 with boxes title "output fall"
