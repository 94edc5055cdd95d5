# The model of record beside the baseline at the unseen points, a panel for each output edge, and the
# crowbar share of the gross internal charge over the grid, from the bucket counts that
# `uvix report-model` writes (--hist and the -share file beside it), so picture and text agree.
# Run as: gnuplot -e "hist='...'; share='...'; png='...'" reports/xc-model-histogram.gp
set datafile separator ","
set terminal pngcairo size 900,1080 noenhanced
set output png
set style fill solid 0.5 border -1
set key top right
set multiplot layout 3,1

# Shares of the allowance: 6 buckets of 0.2, the last row holds 1.2 and over
set xrange [0:1.45]
set xtics 0, 0.2, 1.4
set yrange [0:*]
set ylabel "points"
set boxwidth 0.032
set arrow 1 from 1, graph 0 to 1, graph 1 nohead lw 2 dt 2
set label 1 "the bar" at first 1, graph 0.95 offset 0.5, 0
# Boxes placed from bucket_from alone, because the last bucket has no upper edge
do for [edge = 0:1] {
  name = edge == 0 ? "rise" : "fall"
  first = 3 + 5 * edge
  set title "Output " . name . ": model of record and baseline against direct ngspice at the unseen points"
  set xlabel "|model - simulated| over the allowance (the last bucket holds 1.2 and over)"
  plot hist every ::1 using ($1 + 0.02):first with boxes title "crowbar", \
       hist every ::1 using ($1 + 0.055):(column(first + 1)) with boxes title "Miller return", \
       hist every ::1 using ($1 + 0.09):(column(first + 2)) with boxes title "total", \
       hist every ::1 using ($1 + 0.125):(column(first + 3)) with boxes fs pattern 4 title "baseline crowbar", \
       hist every ::1 using ($1 + 0.16):(column(first + 4)) with boxes fs pattern 5 title "baseline total"
}

# Crowbar share of the gross internal charge over the grid: 7 buckets of 0.1
unset arrow 1
unset label 1
set xrange [0:0.7]
set xtics 0, 0.1, 0.7
set boxwidth 0.04
set title "Crowbar share of |Q_state| + |Q_xc| + |Q_m| over the grid, points with crowbar beyond leakage"
set xlabel "Q_xc / (|Q_state| + |Q_xc| + |Q_m|)"
plot share every ::1 using ($1 + 0.03):3 with boxes title "rise", \
     share every ::1 using ($1 + 0.07):4 with boxes title "fall"
unset multiplot
