* Ring oscillator

.subckt ring vdd vss ref sel vctrl vbias band3 band2 band1 band0 en n0 n4

* Invert enable, select and band bits
xmenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xmenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
xmseln selb sel vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 42 um of select gates, so selb follows sel closely
xmselp selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x for equal edges
xmseldn seld selb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ late copy of sel for one 22.5 um gate, as strong as selb so the overlap stays short
xmseldp seld selb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x for equal edges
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

* Select ref or n4 in stage 0, both paths built alike
* The feedback path's select pfet takes seld, one inverter after selb, so when sel rises
* the reference path's pull-up is on before the feedback path's goes off. With both on sel
* and selb, n0 was left without a pull-up in the handover, and the injected edge left the
* mux up to 72 ps early. Both data pfets conduct then, so the overlap is harmless.
* Each path has its own starving pair. With one shared pair the idle input, which
* switches at the same moment in lock, moved the shared node and delayed n0 by 17 ps at ss.
xmp0sr p0r pbias0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=0.5 ad=15.66 as=15.66 pd=108.6 ps=108.6 $ starving, own device per path, 1.2x to balance the duty cycle
xmp0r p0rd ref p0r vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.15 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ ref data, 1.5x core for the three-high stack
xmp0rs n0 selb p0rd vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.15 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ ref select, as its data device
xmn0rs n0 sel q0rd vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ ref select, core width
xmn0r q0rd ref q0r vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ ref data, core width
xmn0sr q0r nbias vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.5 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ starving, own device per path
xmp0sf p0f pbias0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=0.5 ad=15.66 as=15.66 pd=108.6 ps=108.6 $ starving, own device per path, 1.2x to balance the duty cycle
xmp0f p0fd n4 p0f vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.15 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ feedback data, 1.5x core for the three-high stack
xmp0fs n0 seld p0fd vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.15 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ feedback select, as its data device
xmn0fs n0 selb q0fd vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ feedback select, core width
xmn0f q0fd n4 q0f vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ feedback data, core width
xmn0sf q0f nbias vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.5 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ starving, own device per path
xmn0h n0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds n0 low, minimum load

* Stop the mux pull-up while en is low
* The switch sits in the starving gate line, not in the stage stack, so the mux
* keeps a three-high pull-up and n0 keeps its duty cycle.
xmg0p pbias0 enb pbias vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles the mux starving gates within 1 ns
xmg0n pbias0 en pbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles the mux starving gates within 1 ns
xmg0u pbias0 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the mux starving pfet off

* Chain the starved inverters
xmp1s p1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ starving, long for flicker
xmp1 n1 n0 p1 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ core, sized for speed
xmn1 n1 n0 q1 vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ core, sized for speed
xmn1s q1 nbias vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.5 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ starving, long for flicker
xmp2s p2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ starving, long for flicker
xmp2 n2 n1 p2 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ core, sized for speed
xmn2 n2 n1 q2 vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ core, sized for speed
xmn2s q2 nbias vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.5 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ starving, long for flicker
xmp3s p3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ starving, long for flicker
xmp3 n3 n2 p3 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ core, sized for speed
xmn3 n3 n2 q3 vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ core, sized for speed
xmn3s q3 nbias vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.5 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ starving, long for flicker
xmp4s p4 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ starving, long for flicker
xmp4 n4 n3 p4 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ core, sized for speed
xmn4 n4 n3 q4 vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ core, sized for speed
xmn4s q4 nbias vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.5 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ starving, long for flicker

* Switch the band caps, each one in while its bit is low
* The upper bits are 8 to 19 % heavier than binary. That keeps every band step at or
* under 12 % and stretches the bottom band, which the binary bank left at 422 MHz at ff.
xc0b0 n0 n0b0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=1.2 $ 6.5 fF, bit 0
xms0b0 n0b0 bandb0 vss vss sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ scaled with its cap
xc0b1 n0 n0b1 sky130_fd_pr__cap_mim_m3_1 w=5.02 l=1.2 $ 14 fF, bit 1
xms0b1 n0b1 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ scaled with its cap
xc0b2 n0 n0b2 sky130_fd_pr__cap_mim_m3_1 w=10.95 l=1.2 $ 30 fF, bit 2
xms0b2 n0b2 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=4.06 l=0.15 ad=1.1774 as=1.1774 pd=8.7 ps=8.7 $ scaled with its cap
xc0b3 n0 n0b3 sky130_fd_pr__cap_mim_m3_1 w=22.75 l=1.2 $ 62 fF, bit 3
xms0b3 n0b3 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ scaled with its cap
xc1b0 n1 n1b0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=1.2 $ 6.5 fF, bit 0
xms1b0 n1b0 bandb0 vss vss sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ scaled with its cap
xc1b1 n1 n1b1 sky130_fd_pr__cap_mim_m3_1 w=5.02 l=1.2 $ 14 fF, bit 1
xms1b1 n1b1 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ scaled with its cap
xc1b2 n1 n1b2 sky130_fd_pr__cap_mim_m3_1 w=10.95 l=1.2 $ 30 fF, bit 2
xms1b2 n1b2 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=4.06 l=0.15 ad=1.1774 as=1.1774 pd=8.7 ps=8.7 $ scaled with its cap
xc1b3 n1 n1b3 sky130_fd_pr__cap_mim_m3_1 w=22.75 l=1.2 $ 62 fF, bit 3
xms1b3 n1b3 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ scaled with its cap
xc2b0 n2 n2b0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=1.2 $ 6.5 fF, bit 0
xms2b0 n2b0 bandb0 vss vss sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ scaled with its cap
xc2b1 n2 n2b1 sky130_fd_pr__cap_mim_m3_1 w=5.02 l=1.2 $ 14 fF, bit 1
xms2b1 n2b1 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ scaled with its cap
xc2b2 n2 n2b2 sky130_fd_pr__cap_mim_m3_1 w=10.95 l=1.2 $ 30 fF, bit 2
xms2b2 n2b2 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=4.06 l=0.15 ad=1.1774 as=1.1774 pd=8.7 ps=8.7 $ scaled with its cap
xc2b3 n2 n2b3 sky130_fd_pr__cap_mim_m3_1 w=22.75 l=1.2 $ 62 fF, bit 3
xms2b3 n2b3 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ scaled with its cap
xc3b0 n3 n3b0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=1.2 $ 6.5 fF, bit 0
xms3b0 n3b0 bandb0 vss vss sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ scaled with its cap
xc3b1 n3 n3b1 sky130_fd_pr__cap_mim_m3_1 w=5.02 l=1.2 $ 14 fF, bit 1
xms3b1 n3b1 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ scaled with its cap
xc3b2 n3 n3b2 sky130_fd_pr__cap_mim_m3_1 w=10.95 l=1.2 $ 30 fF, bit 2
xms3b2 n3b2 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=4.06 l=0.15 ad=1.1774 as=1.1774 pd=8.7 ps=8.7 $ scaled with its cap
xc3b3 n3 n3b3 sky130_fd_pr__cap_mim_m3_1 w=22.75 l=1.2 $ 62 fF, bit 3
xms3b3 n3b3 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ scaled with its cap
xc4b0 n4 n4b0 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=1.2 $ 6.5 fF, bit 0
xms4b0 n4b0 bandb0 vss vss sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ scaled with its cap
xc4b1 n4 n4b1 sky130_fd_pr__cap_mim_m3_1 w=5.02 l=1.2 $ 14 fF, bit 1
xms4b1 n4b1 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ scaled with its cap
xc4b2 n4 n4b2 sky130_fd_pr__cap_mim_m3_1 w=10.95 l=1.2 $ 30 fF, bit 2
xms4b2 n4b2 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=4.06 l=0.15 ad=1.1774 as=1.1774 pd=8.7 ps=8.7 $ scaled with its cap
xc4b3 n4 n4b3 sky130_fd_pr__cap_mim_m3_1 w=22.75 l=1.2 $ 62 fF, bit 3
xms4b3 n4b3 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ scaled with its cap

.ends ring
