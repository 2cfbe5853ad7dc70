# held offset of the coupled glitch run against skew, from the tables of benches/glitch.tcl
set terminal svg size 900,420 dynamic noenhanced font "sans,11"
set output "doc/glitch_held.svg"
set datafile separator ","
set datafile missing NaN
set logscale y
set yrange [0.01:200]
set xrange [-0.6:2.1]
set xlabel "complement delay from S (ns)"
set ylabel "held offset (% of VDD)"
set key top left
set grid
fast(c) = strcol(1) eq "fast" ? (column(c) > 0.01 ? column(c) : 0.01) : NaN

set multiplot layout 1,2
do for [corner in "tt_025C_1v80 ss_100C_1v60"] {
    set title corner
    file = sprintf("doc/glitch_%s.csv", corner)
    plot file using 3:(fast(8)) with linespoints title "fidmux mux2i_1", \
        file using 3:(fast(11)) with linespoints title "fidmux mux2_1", \
        file using 3:(fast(10)) with linespoints title "kit mux2i_1", \
        file using 3:(fast(9)) with linespoints title "a22oi mux", \
        file using 3:(fast(12)) with linespoints title "undriven node"
}
unset multiplot
