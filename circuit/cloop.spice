* Loop capacitor
.subckt cloop a b

* Split 5 pF into four quarters
xc1 a b sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ quarter of 5 pF, square for a tiled layout
xc2 a b sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ quarter of 5 pF, square for a tiled layout
xc3 a b sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ quarter of 5 pF, square for a tiled layout
xc4 a b sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ quarter of 5 pF, square for a tiled layout

.ends cloop
