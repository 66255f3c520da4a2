* Ring tap buffer

.subckt tapbuf vdd vss in out

* Buffer n0 with a small first stage
xman mid in vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ small, light load on n0
xmap mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the threshold near vdd/2
xmbn out mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives about 25 fF
xmbp out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal edges
cw_mid mid vss 1f $ wire estimate

.ends tapbuf
