* Output clock buffer

.subckt buffer vdd vss in out

* Four stages, taper 2.3, 3 and 2
* Keep the first three stages at p/n 1.7 and the last at 2.0, and the last two large.
* At half this size the last stage's slow rise at ss, 1.71 V and -40 C cost clk600
* 2 % of duty, while the same buffer gave +0.6 % hot.
xmn1 s1 in vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ 2.5x minimum for matching, about 10 fF input
xmp1 s1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.78 l=0.15 ad=0.5162 as=0.5162 pd=4.14 ps=4.14 $ 2.5x minimum for matching, about 10 fF input
xmn2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ taper 2.3, 2x for matching
xmp2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.08 l=0.15 ad=1.1832 as=1.1832 pd=8.74 ps=8.74 $ taper 2.3, 2x for matching
xmn3 s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ taper 3
xmp3 s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=12.24 l=0.15 ad=3.5496 as=3.5496 pd=25.06 ps=25.06 $ taper 3
xmn4 out s3 vss vss sky130_fd_pr__nfet_01v8 w=14.4 l=0.15 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ drives 0.2 pF, sized so the slow cold edge costs clk600 under 1 % of duty
xmp4 out s3 vdd vdd sky130_fd_pr__pfet_01v8 w=28.8 l=0.15 ad=8.352 as=8.352 pd=58.18 ps=58.18 $ drives 0.2 pF

cw_s1 s1 vss 1f $ wire estimate
cw_s2 s2 vss 2f $ wire estimate
cw_s3 s3 vss 4f $ wire estimate

.ends buffer
