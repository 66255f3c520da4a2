* Ring tap buffer

.subckt tapbuf vdd vss in out

* Buffer n0 with a first stage of low mismatch
xman mid in vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ 3x area: its threshold against n0's slow edges sets the clk duty spread
xmap mid in vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ 3x area, sets the threshold near vdd/2
xmbn out mid vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ drives about 40 fF, 1.5x because its slow edge at ss and -40 C took 1.8 % off clk600's duty
xmbp out mid vdd vdd sky130_fd_pr__pfet_01v8 w=8.1 l=0.15 ad=2.349 as=2.349 pd=16.78 ps=16.78 $ 2.16x, centres clk600 between its cold and hot ends on the extracted ring
cw_mid mid vss 1f $ wire estimate

.ends tapbuf
