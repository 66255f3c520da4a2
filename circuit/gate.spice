* Matched AND gate

.subckt gate vdd vss a b c y

* NAND3, a nearest the output
* Input a drives the stack device next to the output node. In both uses b and c are high
* before the clock edge, so the lower stack nodes are already discharged and a sees the
* same delay in refgate and fbgate.
xmna nand a s1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ three-high stack, keeps a small for n4
xmnb s1 b s2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matches mna
xmnc s2 c vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matches mna
xmpa nand a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rise near stack fall
xmpb nand b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches mpa
xmpc nand c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches mpa

* Output inverter
xmni y nand vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives pfd, arbiter and lockwin
xmpi y nand vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x nfet for equal edges

cw_nand nand vss 1f $ wire estimate
cw_y y vss 4f $ wire estimate, three loads

.ends gate
