[[spec]]
name = "mux_area"
figure = "fidmux__mux2i_1.area_um2"
max = 12.7872

[[spec]]
name = "no_bound"
figure = "fidmux__mux2i_1.area_um2"
min = 1
