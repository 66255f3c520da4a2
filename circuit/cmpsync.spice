* Compare enable retimer

.subckt cmpsync vdd vss ref cmp_en cmp_on

* Invert ref
xrefinv_n refb ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the only load this block puts on ref
xrefinv_p refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the only load this block puts on ref

* Pass cmp_en in the low half of ref
* The logic raises cmp_en just after the rising edge of ref_in, while ref is still high for
* refbuf's delay. Passed at once, it would give refgate a rising edge that is no reference
* edge. cmp_on = cmp_en and (cmp_on or not ref), so it rises once ref is low, holds while
* cmp_en is high and falls with cmp_en at once.
xhold_nc onb cmp_en hold_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, 2x
xhold_nq hold_s cmp_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper, two in series
xhold_nr hold_s refb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets on ref low, two in series
xhold_pc onb cmp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears at once on cmp_en low
xhold_pq onb cmp_on hold_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series, 2x
xhold_pr hold_p refb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series, 2x

* Drive both gates
xout_n cmp_on onb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two gate inputs, static once set
xout_p cmp_on onb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two gate inputs, static once set

cw_refb refb vss 1f $ wire estimate
cw_on cmp_on vss 4f $ wire estimate, runs to both gates

.ends cmpsync
