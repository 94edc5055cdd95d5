# Share of the allowance at the unseen points, energy, delay and slew side by side, from the bucket
# counts that `uvix report-unseen` writes (--hist), so picture and text agree.
# Run as: gnuplot -e "hist='...'; png='...'" reports/unseen-histogram.gp
set datafile separator ","
set terminal pngcairo size 800,480 noenhanced
set output png
set title "Unseen points: written tables against direct ngspice"
set xlabel "|table - simulated| over the allowance (the last bucket holds 1.5 and over)"
set ylabel "points"
set style fill solid 0.5 border -1
set boxwidth 0.028
set xrange [0:1.6]
set xtics 0, 0.1, 1.5
set yrange [0:*]
# The bar: a share over 1 misses
set arrow from 1, graph 0 to 1, graph 1 nohead lw 2 dt 2
set label "the bar" at first 1, graph 0.95 offset 0.5, 0
# Boxes placed from bucket_from alone, because the last bucket has no upper edge
plot hist every ::1 using ($1 + 0.02):3 with boxes title "energy", \
     hist every ::1 using ($1 + 0.05):4 with boxes title "delay", \
     hist every ::1 using ($1 + 0.08):5 with boxes title "slew"
