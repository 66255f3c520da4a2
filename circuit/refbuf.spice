* Reference buffer

.subckt refbuf vdd vss in vctrl vbias band3 band2 band1 band0 out

* Square up the reference
xman ina in vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives the first copy stage
xmap ina in vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 2x for equal edges

* Invert the band bits
xmband0n bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmband0p bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
xmband1n bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmband1p bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
xmband2n bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmband2p bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
xmband3n bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmband3p bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges

* Starving bias from vctrl and the floor current
xstarve vdd vss vctrl vbias pbias nbias starve

* Copy four ring stages, band for band
* Four stages, so that the last one sees a ring-like input edge and not a sharp one.
xmp1s p1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ starving, as a ring stage
xmp1 r1 ina p1 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ core, as a ring stage
xmn1 r1 ina q1 vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ core, as a ring stage
xmn1s q1 nbias vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.5 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ starving, as a ring stage
xmp2s p2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ starving, as a ring stage
xmp2 r2 r1 p2 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ core, as a ring stage
xmn2 r2 r1 q2 vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ core, as a ring stage
xmn2s q2 nbias vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.5 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ starving, as a ring stage
xmp3s p3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ starving, as a ring stage
xmp3 r3 r2 p3 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ core, as a ring stage
xmn3 r3 r2 q3 vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ core, as a ring stage
xmn3s q3 nbias vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.5 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ starving, as a ring stage
xmp4s p4 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ starving, as a ring stage
xmp4 out r3 p4 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ core, as a ring stage
xmn4 out r3 q4 vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ core, as a ring stage
xmn4s q4 nbias vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.5 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ starving, as a ring stage

* Switch the band caps as the ring does, each one in while its bit is low
xc1b0 r1 r1b0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=1.2 $ 6.5 fF, bit 0
xms1b0 r1b0 bandb0 vss vss sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ as the ring switch
xc1b1 r1 r1b1 sky130_fd_pr__cap_mim_m3_1 w=5.02 l=1.2 $ 14 fF, bit 1
xms1b1 r1b1 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ as the ring switch
xc1b2 r1 r1b2 sky130_fd_pr__cap_mim_m3_1 w=10.95 l=1.2 $ 30 fF, bit 2
xms1b2 r1b2 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=4.06 l=0.15 ad=1.1774 as=1.1774 pd=8.7 ps=8.7 $ as the ring switch
xc1b3 r1 r1b3 sky130_fd_pr__cap_mim_m3_1 w=22.75 l=1.2 $ 62 fF, bit 3
xms1b3 r1b3 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ as the ring switch
xc2b0 r2 r2b0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=1.2 $ 6.5 fF, bit 0
xms2b0 r2b0 bandb0 vss vss sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ as the ring switch
xc2b1 r2 r2b1 sky130_fd_pr__cap_mim_m3_1 w=5.02 l=1.2 $ 14 fF, bit 1
xms2b1 r2b1 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ as the ring switch
xc2b2 r2 r2b2 sky130_fd_pr__cap_mim_m3_1 w=10.95 l=1.2 $ 30 fF, bit 2
xms2b2 r2b2 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=4.06 l=0.15 ad=1.1774 as=1.1774 pd=8.7 ps=8.7 $ as the ring switch
xc2b3 r2 r2b3 sky130_fd_pr__cap_mim_m3_1 w=22.75 l=1.2 $ 62 fF, bit 3
xms2b3 r2b3 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ as the ring switch
xc3b0 r3 r3b0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=1.2 $ 6.5 fF, bit 0
xms3b0 r3b0 bandb0 vss vss sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ as the ring switch
xc3b1 r3 r3b1 sky130_fd_pr__cap_mim_m3_1 w=5.02 l=1.2 $ 14 fF, bit 1
xms3b1 r3b1 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ as the ring switch
xc3b2 r3 r3b2 sky130_fd_pr__cap_mim_m3_1 w=10.95 l=1.2 $ 30 fF, bit 2
xms3b2 r3b2 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=4.06 l=0.15 ad=1.1774 as=1.1774 pd=8.7 ps=8.7 $ as the ring switch
xc3b3 r3 r3b3 sky130_fd_pr__cap_mim_m3_1 w=22.75 l=1.2 $ 62 fF, bit 3
xms3b3 r3b3 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ as the ring switch
xc4b0 out outb0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=1.2 $ 6.5 fF, bit 0
xms4b0 outb0 bandb0 vss vss sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ as the ring switch
xc4b1 out outb1 sky130_fd_pr__cap_mim_m3_1 w=5.02 l=1.2 $ 14 fF, bit 1
xms4b1 outb1 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ as the ring switch
xc4b2 out outb2 sky130_fd_pr__cap_mim_m3_1 w=10.95 l=1.2 $ 30 fF, bit 2
xms4b2 outb2 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=4.06 l=0.15 ad=1.1774 as=1.1774 pd=8.7 ps=8.7 $ as the ring switch
xc4b3 out outb3 sky130_fd_pr__cap_mim_m3_1 w=22.75 l=1.2 $ 62 fF, bit 3
xms4b3 outb3 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ as the ring switch

* Load out as the divider's select path loads n4
xmdn outd out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider's n4 inverter
xmdp outd out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the divider's n4 inverter
xmdln vss outd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate load of the select stack it drives
xmdlp vdd outd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gate load of the select stack it drives
cw_outd outd vss 2f $ wire estimate, as the divider's n4b

cw_ina ina vss 2f $ wire estimate
cw_r1 r1 vss 15f $ wiring of an extracted ring node (n1 to n4 carry 13.9 to 16.3 fF)
cw_r2 r2 vss 15f $ wiring of an extracted ring node (n1 to n4 carry 13.9 to 16.3 fF)
cw_r3 r3 vss 15f $ wiring of an extracted ring node (n1 to n4 carry 13.9 to 16.3 fF)
cw_out out vss 15f $ wiring of an extracted ring node (n1 to n4 carry 13.9 to 16.3 fF)
cw_p1 p1 vss 12f $ wiring of the extracted ring's p1 to p4
cw_q1 q1 vss 6f $ wiring of the extracted ring's q1 to q4
cw_p2 p2 vss 12f $ wiring of the extracted ring's p1 to p4
cw_q2 q2 vss 6f $ wiring of the extracted ring's q1 to q4
cw_p3 p3 vss 12f $ wiring of the extracted ring's p1 to p4
cw_q3 q3 vss 6f $ wiring of the extracted ring's q1 to q4
cw_p4 p4 vss 12f $ wiring of the extracted ring's p1 to p4
cw_q4 q4 vss 6f $ wiring of the extracted ring's q1 to q4
cw_bandb0 bandb0 vss 3f $ wire estimate, runs past four banks
cw_bandb1 bandb1 vss 3f $ wire estimate, runs past four banks
cw_bandb2 bandb2 vss 3f $ wire estimate, runs past four banks
cw_bandb3 bandb3 vss 3f $ wire estimate, runs past four banks

.ends refbuf
