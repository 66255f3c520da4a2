* Output clock buffer

.subckt buffer vdd vss in out

* Four stages, taper about 2.6
* Keep the first three stages at p/n 1.7 and the last at 2.0. That pairing cancels the
* rise and fall delays to within 2 ps at typical, which the 200 MHz duty depends on.
xmn1 s1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 4 fF input
xmp1 s1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2 ps=2 $ about 4 fF input
xmn2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ taper 2.6
xmp2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.04 l=0.15 ad=0.5916 as=0.5916 pd=4.66 ps=4.66 $ taper 2.6
xmn3 s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper 2.6
xmp3 s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.1 l=0.15 ad=1.479 as=1.479 pd=10.78 ps=10.78 $ taper 2.6
xmn4 out s3 vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ drives 0.2 pF
xmp4 out s3 vdd vdd sky130_fd_pr__pfet_01v8 w=14.4 l=0.15 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ drives 0.2 pF

cw_s1 s1 vss 1f $ wire estimate
cw_s2 s2 vss 2f $ wire estimate
cw_s3 s3 vss 4f $ wire estimate

.ends buffer
