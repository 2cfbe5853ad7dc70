# energy per S transition against the slowest delay, from the table of studies/energy/energy.tcl
set terminal svg size 720,460 dynamic noenhanced font "sans,11"
set output "doc/energy_study.svg"
set datafile separator ","
set datafile missing NaN
set xlabel "slowest delay, S or A0 to Y, 100 ps edges, 10 fF, tt (ps)"
set ylabel "energy per S transition, A0 = A1, tt (fJ)"
set key bottom left
set grid
set offsets 10, 30, 0.5, 0.5
point(within) = strcol(1) ne "fidmux" && strcol(1) ne "kit" && column(15) == within ? column(7) : NaN
named(name) = strcol(1) eq name ? column(7) : NaN
file = "doc/energy_study.csv"

plot file every ::1 using (point(1)):6 with points pt 7 ps 1.2 title "within the delay and held rows", \
    file every ::1 using (point(0)):6 with points pt 6 ps 1.2 title "over a delay row", \
    file every ::1 using (point(1) == point(1) || point(0) == point(0) ? column(7) : NaN):6:1 \
        with labels offset 1.2,0.6 notitle, \
    file every ::1 using (named("fidmux")):6 with points pt 4 ps 2.2 title "mux2i_1 as drawn", \
    file every ::1 using (named("kit")):6 with points pt 9 ps 1.6 title "sky130_fd_sc_hd__mux2i_1"
