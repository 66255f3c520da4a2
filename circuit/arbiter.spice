* Early-late arbiter

.subckt arbiter vdd vss ref fb early

* Mutex
xmnmxaa mxna ref mxa_s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mutex NAND, same on both sides
xmnmxab mxa_s1 mxnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mutex NAND, same on both sides
xmpmxaa mxna ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mutex NAND, same on both sides
xmpmxab mxna mxnb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mutex NAND, same on both sides
xmnmxba mxnb fb mxb_s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mutex NAND, same on both sides
xmnmxbb mxb_s1 mxna vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mutex NAND, same on both sides
xmpmxba mxnb fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mutex NAND, same on both sides
xmpmxbb mxnb mxna vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mutex NAND, same on both sides

* Capture clock
* Clock the decision from both requests high plus a short chain. fbgate falls with sel about
* 300 ps after its edge and a feedback grant is lost then, so the capture must come first.
xmnbotha bothn ref both_s1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ light load on the gate outputs
xmnbothb both_s1 fb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ light load on the gate outputs
xmpbotha bothn ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ light load on the gate outputs
xmpbothb bothn fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ light load on the gate outputs
xmncd1 cd1 bothn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets capture delay
xmpcd1 cd1 bothn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets capture delay
xmnckb ckb cd1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ decision clock
xmpckb ckb cd1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ decision clock
xmnck ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ decision clock
xmpck ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ decision clock

* Decision
* A sense amplifier reads which mutex output is lower once both requests are high, so a mutex
* that is still resolving is read by the sign of its outputs, not by a grant's level. The latch
* holds the bit for the period while the amplifier precharges.
xmntail tail ck vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ tail, fast decision at ss and -40 C
xmnina da mxna tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input, equal load on both mutex outputs
xmninb db mxnb tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input, equal load on both mutex outputs
xmnla sa sb da vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ regenerative pair
xmnlb sb sa db vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ regenerative pair
xmpla sa sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ regenerative pair
xmplb sb sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ regenerative pair
xmpra sa ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge
xmprb sb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge
xmprda da ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, so no decision carries over
xmprdb db ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, so no decision carries over

* Hold latch
* sa falls when feedback came first and sb when the reference did; both rest high.
xmnha1 early sa ha_s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, drives the output wire
xmnha2 ha_s1 earlyb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, drives the output wire
xmpha1 early sa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, drives the output wire
xmpha2 early earlyb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, drives the output wire
xmnhb1 earlyb sb hb_s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, same load on sa and sb
xmnhb2 hb_s1 early vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, same load on sa and sb
xmphb1 earlyb sb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, same load on sa and sb
xmphb2 earlyb early vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, same load on sa and sb

cw_sa sa vss 1f $ wire estimate
cw_sb sb vss 1f $ wire estimate
cw_ck ck vss 1f $ wire estimate
cw_early early vss 3f $ wire estimate

.ends arbiter
