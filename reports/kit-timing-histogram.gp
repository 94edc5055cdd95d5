# Signed error of UVIX's delays and slews against the kit's tables, from the bucket counts that
# `uvix report-kit-timing` writes (--hist), so picture and text agree.
# Run as: gnuplot -e "hist='...'; png='...'" reports/kit-timing-histogram.gp
set datafile separator ","
set terminal pngcairo size 800,480 noenhanced
set output png
set title "Delays and slews against the kit's tables"
set xlabel "(UVIX - kit) / kit, % (entries past -50 or 50 are counted in the report's text only)"
set ylabel "entries"
set style fill solid 0.5 border -1
set boxwidth 4.5
set xrange [-50:50]
set xtics -50, 10, 50
set yrange [0:*]
plot hist every ::1 using ($1 + 2.5):3 with boxes notitle
