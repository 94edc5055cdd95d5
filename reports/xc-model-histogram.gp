# The baseline's share of the allowance at the unseen points, crowbar and total, each output edge,
# from the bucket counts that `uvix report-model` writes (--hist), so picture and text agree.
# Run as: gnuplot -e "hist='...'; png='...'" reports/xc-model-histogram.gp
set datafile separator ","
set terminal pngcairo size 800,480 noenhanced
set output png
set title "Reference's form (baseline) against direct ngspice at the unseen points"
set xlabel "|model - simulated| over the allowance (the last bucket holds 3 and over)"
set ylabel "points"
set style fill solid 0.5 border -1
set boxwidth 0.04
set xrange [0:3.3]
set xtics 0, 0.2, 3
set yrange [0:*]
# The bar: a share over 1 misses
set arrow from 1, graph 0 to 1, graph 1 nohead lw 2 dt 2
set label "the bar" at first 1, graph 0.95 offset 0.5, 0
# Boxes placed from bucket_from alone, because the last bucket has no upper edge
plot hist every ::1 using ($1 + 0.03):3 with boxes title "rise, crowbar", \
     hist every ::1 using ($1 + 0.07):4 with boxes title "rise, total", \
     hist every ::1 using ($1 + 0.11):5 with boxes title "fall, crowbar", \
     hist every ::1 using ($1 + 0.15):6 with boxes title "fall, total"
