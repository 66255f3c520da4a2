* Hold T-switch
.subckt hold vdd vss a b hold_n vguard

* Invert hold_n
xminvn hold hold_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
xminvp hold hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal drive

* Switch the pump side
xms1n a hold_n mid vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt for low resistance mid-range, shortest lvt length
xms1p a hold mid vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ lvt, 2x nfet for the upper vctrl range

* Switch the capacitor side
xms2n mid hold_n b vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xms1n, gate well below its channel when open
xms2p mid hold b vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches xms1p, gate well above its channel when open

* Guard the middle node while open
xms3n mid hold vguard vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, carries only leakage
xms3p mid hold_n vguard vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, carries only leakage

* Add wire estimates
cw_mid mid vss 3f $ wire estimate
cw_b b vss 10f $ wire estimate

.ends hold
