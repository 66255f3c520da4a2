* Beta-multiplier bias
.subckt bias vdd vss en ibias vbias

* Invert en
xmen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
xmen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal drive

* Mirror the branch currents
xmp1 vbias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit pfet, sets the ibias convention
xmp2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit pfet diode

* Degenerate the 4x branch
xmn1 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit nfet diode, sets the vbias convention
xmn2a ibias vbias nr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of four units, K = 4
xmn2b ibias vbias nr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of four units, K = 4
xmn2c ibias vbias nr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of four units, K = 4
xmn2d ibias vbias nr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of four units, K = 4
xr1 nr vss vss sky130_fd_pr__res_high_po_0p35 l=7.9 $ sets 10 uA with K = 4, res_high keeps it near 8 um

* Filter the mirror gates
xc1 vbias vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.45 pF, soaks consumer kickback
xc2 vdd ibias sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.45 pF, referred to vdd like the pfets

* Start up from the zero-current state
xms1a kstack enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, two longest bins in series
xms1b kick enb kstack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, two longest bins in series
xms2 kick vbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overpowers the pull-up well below the working vbias
xms3 ibias kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls ibias down to start, off in operation

* Clamp both gates while en is low
xmd1 kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static clamp
xmd2 vbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static clamp
xmd3 ibias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static clamp

* Add wire estimates
cw_vbias vbias vss 20f $ wire estimate, shared line
cw_ibias ibias vss 20f $ wire estimate, shared line

.ends bias
