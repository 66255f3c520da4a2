* Ring starving bias

.subckt starve vdd vss vctrl vbias pbias nbias

* Divide vdd into the two taps
* The taps are ratios of vdd, as the preset string's are, so vctrl less a tap is the
* same fraction of the window at every supply.
xrtop vdd taphi vss sky130_fd_pr__res_high_po_0p35 l=31.5 $ 32 kOhm, string near 20 uA for low tap noise
xrmid taphi tapmid vss sky130_fd_pr__res_high_po_0p35 l=14.1 $ 15 kOhm, taphi at 0.64 vdd
xrbot tapmid vss vss sky130_fd_pr__res_high_po_0p35 l=41.9 $ 43 kOhm, tapmid at 0.47 vdd, mid-window
xctaphi taphi vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ about 2 pF, puts the tap noise corner near 3 MHz
xctapmid tapmid vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ about 2 pF, puts the tap noise corner near 3 MHz

* Follow vctrl and both taps onto poly resistors
* The three followers run at one current density, and the subtracted conductance equals
* the two added ones, so their threshold shifts with temperature cancel in the sum.
xmctl pbias vctrl sctl vss sky130_fd_pr__nfet_01v8_lvt w=4.3 l=1 ad=1.247 as=1.247 pd=9.18 ps=9.18 $ low threshold so vctrl acts from about 0.6 V, 5 uA/um at mid-window
xrctl sctl vss vss sky130_fd_pr__res_high_po_0p35 l=9.77 $ 10.7 kOhm, sets the tuning slope
xmhi pbias taphi shi vss sky130_fd_pr__nfet_01v8_lvt w=22.4 l=1 ad=6.496 as=6.496 pd=45.38 ps=45.38 $ density of the vctrl follower
xrhi shi vss vss sky130_fd_pr__res_high_po_0p69 l=8.96 $ 4.74 kOhm, floor current with rmid
xmmid psub tapmid smid vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ density of the vctrl follower
xrmidf smid vss vss sky130_fd_pr__res_high_po_0p69 l=5.85 $ 3.28 kOhm, conductance of rctl and rhi together

* Subtract the tapmid current at pbias
xmsubd psub psub vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ long for flicker, wide for headroom
xmsub pbias psub vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 1:1 copy of the tapmid current

* Add a small PTAT share
* The poly resistors rise with temperature, so 3.5 uA of the beta multiplier's PTAT
* current centres the ring's drift between ss, which speeds up as it warms, and ff.
xmfix pbias vbias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 0.35 units of the 10 uA mirror

* Mirror into the pfet and nfet starving lines
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.5 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 1/16 of a stage starving pfet, so the extracted ring reaches its top band
xmpm nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 1.6 times the diode current, so the nfet line also starves at 16 times it
xmnd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.5 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ 1/10 of a stage starving nfet

.ends starve
