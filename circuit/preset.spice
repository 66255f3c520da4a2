* Preset DAC

.subckt preset vdd vss code4 code3 code2 code1 code0 en vctrl

* Every resistor is the same unit, so the taps track vdd as a ratio at every corner.
* Each unit is two resistors in parallel to halve the tap resistance seen by the loop capacitor.

* bottom end, 22 units
xrb0a vss b1 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit, 0.5 um keeps the head share equal in every unit
xrb0b vss b1 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit, 0.5 um keeps the head share equal in every unit
xrb1a b1 b2 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb1b b1 b2 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb2a b2 b3 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb2b b2 b3 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb3a b3 b4 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb3b b3 b4 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb4a b4 b5 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb4b b4 b5 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb5a b5 b6 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb5b b5 b6 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb6a b6 b7 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb6b b6 b7 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb7a b7 b8 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb7b b7 b8 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb8a b8 b9 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb8b b8 b9 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb9a b9 b10 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb9b b9 b10 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb10a b10 b11 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb10b b10 b11 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb11a b11 b12 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb11b b11 b12 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb12a b12 b13 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb12b b12 b13 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb13a b13 b14 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb13b b13 b14 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb14a b14 b15 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb14b b14 b15 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb15a b15 b16 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb15b b15 b16 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb16a b16 b17 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb16b b16 b17 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb17a b17 b18 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb17b b17 b18 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb18a b18 b19 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb18b b18 b19 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb19a b19 b20 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb19b b19 b20 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb20a b20 b21 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb20b b20 b21 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb21a b21 t0 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrb21b b21 t0 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit

* taps, one unit each
xrt0a t0 t1 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt0b t0 t1 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt1a t1 t2 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt1b t1 t2 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt2a t2 t3 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt2b t2 t3 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt3a t3 t4 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt3b t3 t4 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt4a t4 t5 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt4b t4 t5 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt5a t5 t6 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt5b t5 t6 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt6a t6 t7 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt6b t6 t7 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt7a t7 t8 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt7b t7 t8 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt8a t8 t9 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt8b t8 t9 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt9a t9 t10 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt9b t9 t10 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt10a t10 t11 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt10b t10 t11 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt11a t11 t12 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt11b t11 t12 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt12a t12 t13 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt12b t12 t13 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt13a t13 t14 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt13b t13 t14 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt14a t14 t15 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt14b t14 t15 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt15a t15 t16 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt15b t15 t16 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt16a t16 t17 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt16b t16 t17 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt17a t17 t18 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt17b t17 t18 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt18a t18 t19 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt18b t18 t19 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt19a t19 t20 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt19b t19 t20 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt20a t20 t21 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt20b t20 t21 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt21a t21 t22 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt21b t21 t22 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt22a t22 t23 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt22b t22 t23 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt23a t23 t24 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt23b t23 t24 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt24a t24 t25 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt24b t24 t25 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt25a t25 t26 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt25b t25 t26 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt26a t26 t27 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt26b t26 t27 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt27a t27 t28 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt27b t27 t28 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt28a t28 t29 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt28b t28 t29 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt29a t29 t30 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt29b t29 t30 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt30a t30 t31 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xrt30b t30 t31 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit

* top end, 26.5 units
xru0a t31 u1 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru0b t31 u1 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru1a u1 u2 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru1b u1 u2 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru2a u2 u3 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru2b u2 u3 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru3a u3 u4 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru3b u3 u4 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru4a u4 u5 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru4b u4 u5 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru5a u5 u6 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru5b u5 u6 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru6a u6 u7 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru6b u6 u7 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru7a u7 u8 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru7b u7 u8 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru8a u8 u9 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru8b u8 u9 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru9a u9 u10 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru9b u9 u10 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru10a u10 u11 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru10b u10 u11 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru11a u11 u12 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru11b u11 u12 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru12a u12 u13 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru12b u12 u13 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru13a u13 u14 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru13b u13 u14 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru14a u14 u15 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru14b u14 u15 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru15a u15 u16 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru15b u15 u16 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru16a u16 u17 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru16b u16 u17 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru17a u17 u18 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru17b u17 u18 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru18a u18 u19 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru18b u18 u19 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru19a u19 u20 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru19b u19 u20 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru20a u20 u21 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru20b u20 u21 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru21a u21 u22 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru21b u21 u22 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru22a u22 u23 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru22b u22 u23 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru23a u23 u24 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru23b u23 u24 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru24a u24 u25 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru24b u24 u25 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru25a u25 u26 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xru25b u25 u26 vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ unit
xruh0a u26 vdd vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ half unit as a parallel pair
xruh0b u26 vdd vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ half unit as a parallel pair
xruh1a u26 vdd vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ half unit as a parallel pair
xruh1b u26 vdd vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ half unit as a parallel pair

* select true and complement
xni0 s0b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
xpi0 s0b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet for mobility
xnt0 s0 s0b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives 32 gates at most
xpt0 s0 s0b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x nfet for mobility
xni1 s1b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
xpi1 s1b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet for mobility
xnt1 s1 s1b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives 32 gates at most
xpt1 s1 s1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x nfet for mobility
xni2 s2b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
xpi2 s2b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet for mobility
xnt2 s2 s2b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives 32 gates at most
xpt2 s2 s2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x nfet for mobility
xni3 s3b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
xpi3 s3b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet for mobility
xnt3 s3 s3b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives 32 gates at most
xpt3 s3 s3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x nfet for mobility
xni4 s4b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
xpi4 s4b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet for mobility
xnt4 s4 s4b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives 32 gates at most
xpt4 s4 s4b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x nfet for mobility

* output enable decode
xnah ghb en xh vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ stacked nand
xnbh xh s4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ stacked nand
xpah ghb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nand pull-up
xpbh ghb s4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nand pull-up
xngh gh ghb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ gate driver
xpgh gh ghb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ gate driver
xnal glb en xl vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ stacked nand
xnbl xl s4b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ stacked nand
xpal glb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nand pull-up
xpbl glb s4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nand pull-up
xngl gl glb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ gate driver
xpgl gl glb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ gate driver

* tree level 0, code0
xnl0z0 t0 s0b m0_0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch, lvt pfet for the top taps at ss and -40 C, 5 in series settle 5 pF in 1 us
xpl0z0 t0 s0 m0_0 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch, lvt pfet for the top taps at ss and -40 C, 5 in series settle 5 pF in 1 us
xnl0o0 t1 s0 m0_0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0o0 t1 s0b m0_0 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0z1 t2 s0b m0_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0z1 t2 s0 m0_1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0o1 t3 s0 m0_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0o1 t3 s0b m0_1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0z2 t4 s0b m0_2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0z2 t4 s0 m0_2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0o2 t5 s0 m0_2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0o2 t5 s0b m0_2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0z3 t6 s0b m0_3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0z3 t6 s0 m0_3 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0o3 t7 s0 m0_3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0o3 t7 s0b m0_3 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0z4 t8 s0b m0_4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0z4 t8 s0 m0_4 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0o4 t9 s0 m0_4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0o4 t9 s0b m0_4 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0z5 t10 s0b m0_5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0z5 t10 s0 m0_5 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0o5 t11 s0 m0_5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0o5 t11 s0b m0_5 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0z6 t12 s0b m0_6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0z6 t12 s0 m0_6 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0o6 t13 s0 m0_6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0o6 t13 s0b m0_6 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0z7 t14 s0b m0_7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0z7 t14 s0 m0_7 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0o7 t15 s0 m0_7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0o7 t15 s0b m0_7 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0z8 t16 s0b m0_8 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0z8 t16 s0 m0_8 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0o8 t17 s0 m0_8 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0o8 t17 s0b m0_8 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0z9 t18 s0b m0_9 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0z9 t18 s0 m0_9 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0o9 t19 s0 m0_9 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0o9 t19 s0b m0_9 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0z10 t20 s0b m0_10 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0z10 t20 s0 m0_10 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0o10 t21 s0 m0_10 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0o10 t21 s0b m0_10 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0z11 t22 s0b m0_11 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0z11 t22 s0 m0_11 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0o11 t23 s0 m0_11 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0o11 t23 s0b m0_11 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0z12 t24 s0b m0_12 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0z12 t24 s0 m0_12 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0o12 t25 s0 m0_12 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0o12 t25 s0b m0_12 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0z13 t26 s0b m0_13 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0z13 t26 s0 m0_13 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0o13 t27 s0 m0_13 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0o13 t27 s0b m0_13 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0z14 t28 s0b m0_14 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0z14 t28 s0 m0_14 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0o14 t29 s0 m0_14 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0o14 t29 s0b m0_14 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0z15 t30 s0b m0_15 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0z15 t30 s0 m0_15 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl0o15 t31 s0 m0_15 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl0o15 t31 s0b m0_15 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch

* tree level 1, code1
xnl1z0 m0_0 s1b m1_0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch, lvt pfet for the top taps at ss and -40 C, 5 in series settle 5 pF in 1 us
xpl1z0 m0_0 s1 m1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch, lvt pfet for the top taps at ss and -40 C, 5 in series settle 5 pF in 1 us
xnl1o0 m0_1 s1 m1_0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl1o0 m0_1 s1b m1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl1z1 m0_2 s1b m1_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl1z1 m0_2 s1 m1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl1o1 m0_3 s1 m1_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl1o1 m0_3 s1b m1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl1z2 m0_4 s1b m1_2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl1z2 m0_4 s1 m1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl1o2 m0_5 s1 m1_2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl1o2 m0_5 s1b m1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl1z3 m0_6 s1b m1_3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl1z3 m0_6 s1 m1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl1o3 m0_7 s1 m1_3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl1o3 m0_7 s1b m1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl1z4 m0_8 s1b m1_4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl1z4 m0_8 s1 m1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl1o4 m0_9 s1 m1_4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl1o4 m0_9 s1b m1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl1z5 m0_10 s1b m1_5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl1z5 m0_10 s1 m1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl1o5 m0_11 s1 m1_5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl1o5 m0_11 s1b m1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl1z6 m0_12 s1b m1_6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl1z6 m0_12 s1 m1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl1o6 m0_13 s1 m1_6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl1o6 m0_13 s1b m1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl1z7 m0_14 s1b m1_7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl1z7 m0_14 s1 m1_7 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl1o7 m0_15 s1 m1_7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl1o7 m0_15 s1b m1_7 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch

* tree level 2, code2
xnl2z0 m1_0 s2b m2_0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch, lvt pfet for the top taps at ss and -40 C, 5 in series settle 5 pF in 1 us
xpl2z0 m1_0 s2 m2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch, lvt pfet for the top taps at ss and -40 C, 5 in series settle 5 pF in 1 us
xnl2o0 m1_1 s2 m2_0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl2o0 m1_1 s2b m2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl2z1 m1_2 s2b m2_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl2z1 m1_2 s2 m2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl2o1 m1_3 s2 m2_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl2o1 m1_3 s2b m2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl2z2 m1_4 s2b m2_2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl2z2 m1_4 s2 m2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl2o2 m1_5 s2 m2_2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl2o2 m1_5 s2b m2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl2z3 m1_6 s2b m2_3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl2z3 m1_6 s2 m2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl2o3 m1_7 s2 m2_3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl2o3 m1_7 s2b m2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch

* tree level 3, code3
xnl3z0 m2_0 s3b m3_0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch, lvt pfet for the top taps at ss and -40 C, 5 in series settle 5 pF in 1 us
xpl3z0 m2_0 s3 m3_0 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch, lvt pfet for the top taps at ss and -40 C, 5 in series settle 5 pF in 1 us
xnl3o0 m2_1 s3 m3_0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl3o0 m2_1 s3b m3_0 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl3z1 m2_2 s3b m3_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl3z1 m2_2 s3 m3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch
xnl3o1 m2_3 s3 m3_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree switch
xpl3o1 m2_3 s3b m3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tree switch

* output level, code4 and en
xnoz m3_0 gl vctrl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ standard vt and small junctions on vctrl for hold leakage
xpoz m3_0 glb vctrl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standard vt and small junctions on vctrl for hold leakage
xnoo m3_1 gh vctrl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ standard vt and small junctions on vctrl for hold leakage
xpoo m3_1 ghb vctrl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standard vt and small junctions on vctrl for hold leakage

* wire estimates
cw_m0_0 m0_0 vss 1f $ wire estimate
cw_m0_1 m0_1 vss 1f $ wire estimate
cw_m0_2 m0_2 vss 1f $ wire estimate
cw_m0_3 m0_3 vss 1f $ wire estimate
cw_m0_4 m0_4 vss 1f $ wire estimate
cw_m0_5 m0_5 vss 1f $ wire estimate
cw_m0_6 m0_6 vss 1f $ wire estimate
cw_m0_7 m0_7 vss 1f $ wire estimate
cw_m0_8 m0_8 vss 1f $ wire estimate
cw_m0_9 m0_9 vss 1f $ wire estimate
cw_m0_10 m0_10 vss 1f $ wire estimate
cw_m0_11 m0_11 vss 1f $ wire estimate
cw_m0_12 m0_12 vss 1f $ wire estimate
cw_m0_13 m0_13 vss 1f $ wire estimate
cw_m0_14 m0_14 vss 1f $ wire estimate
cw_m0_15 m0_15 vss 1f $ wire estimate
cw_m1_0 m1_0 vss 2f $ wire estimate
cw_m1_1 m1_1 vss 2f $ wire estimate
cw_m1_2 m1_2 vss 2f $ wire estimate
cw_m1_3 m1_3 vss 2f $ wire estimate
cw_m1_4 m1_4 vss 2f $ wire estimate
cw_m1_5 m1_5 vss 2f $ wire estimate
cw_m1_6 m1_6 vss 2f $ wire estimate
cw_m1_7 m1_7 vss 2f $ wire estimate
cw_m2_0 m2_0 vss 3f $ wire estimate
cw_m2_1 m2_1 vss 3f $ wire estimate
cw_m2_2 m2_2 vss 3f $ wire estimate
cw_m2_3 m2_3 vss 3f $ wire estimate
cw_m3_0 m3_0 vss 4f $ wire estimate
cw_m3_1 m3_1 vss 4f $ wire estimate
cw_vctrl vctrl vss 10f $ wire estimate
cw_s0 s0 vss 5f $ wire estimate
cw_s0b s0b vss 5f $ wire estimate
cw_s1 s1 vss 5f $ wire estimate
cw_s1b s1b vss 5f $ wire estimate
cw_s2 s2 vss 5f $ wire estimate
cw_s2b s2b vss 5f $ wire estimate
cw_s3 s3 vss 5f $ wire estimate
cw_s3b s3b vss 5f $ wire estimate
cw_s4 s4 vss 5f $ wire estimate
cw_s4b s4b vss 5f $ wire estimate

.ends preset
