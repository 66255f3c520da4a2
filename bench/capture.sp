Mux capture and restart bench

.include ../circuit/starve.spice
.include ../circuit/refbuf.spice
.include ../circuit/ring.spice
.include ../circuit/tapbuf.spice
.include ../circuit/divider.spice
.include ../circuit/buffer.spice
.include ../circuit/bias.spice
.include ../circuit/gate.spice

.param vctl=0.85 bit3=0 bit2=0 bit1=0 bit0=0 scan=1 tswitch=18n inject=0
.param t1=12n period=20n edge=80p goa=1 gob=1 tstopb=1
.param e2=0 e3=0 e4=0 e5=0 e6=0 e7=0 e8=0 e9=0 e10=0 e11=0 e12=0 e13=0 e14=0 e15=0 e16=0 e17=0 e18=0 e19=0 e20=0 e21=0 e22=0

* Supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* Band bits from register stand-ins
* With scan set the bits step from band 0 to band 15 at tswitch.
vb3 b3in 0 pwl(0 {bit3*vdd} {tswitch} {bit3*vdd} {tswitch+50p} {(scan+bit3*(1-scan))*vdd})
vb2 b2in 0 pwl(0 {bit2*vdd} {tswitch} {bit2*vdd} {tswitch+50p} {(scan+bit2*(1-scan))*vdd})
vb1 b1in 0 pwl(0 {bit1*vdd} {tswitch} {bit1*vdd} {tswitch+50p} {(scan+bit1*(1-scan))*vdd})
vb0 b0in 0 pwl(0 {bit0*vdd} {tswitch} {bit0*vdd} {tswitch+50p} {(scan+bit0*(1-scan))*vdd})
xb3 b3in vss vss vdd vdd band3 sky130_fd_sc_hd__buf_2
xb2 b2in vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
xb1 b1in vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xb0 b0in vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2

* Enable the ring after the operating point so a free-running ring starts cleanly
ven enin 0 pwl(0 0 1n 0 1.05n {vdd})
xen enin vss vss vdd vdd en sky130_fd_sc_hd__buf_2
vinj injin 0 {inject*vdd}
xinj injin vss vss vdd vdd inj_en sky130_fd_sc_hd__buf_2
vcmp cmpin 0 {vdd}
xcmp cmpin vss vss vdd vdd cmp_en sky130_fd_sc_hd__buf_2

* Release rst_n from registers on either edge of ref_in
* The rising-edge register releases half a period before an injected edge (goa), and
* the falling-edge register releases on an injected edge itself (gob).
vclr clrin 0 pwl(0 0 0.5n 0 0.55n {vdd})
xclr clrin vss vss vdd vdd clear_n sky130_fd_sc_hd__buf_2
vgoa goain 0 pwl(0 0 {t1+5n} 0 {t1+5n+50p} {goa*vdd})
xgoa goain vss vss vdd vdd rel_a sky130_fd_sc_hd__buf_2
vgob gobin 0 pwl(0 {vdd} {t1+2*period+15n} {vdd} {t1+2*period+15n+50p} {gob*vdd} {t1+3*period+15n} {gob*vdd} {t1+3*period+15n+50p} {vdd})
xgob gobin vss vss vdd vdd rel_b sky130_fd_sc_hd__buf_2
xrega ref_in rel_a clear_n vss vss vdd vdd rise_q sky130_fd_sc_hd__dfrtp_1
xrefinv ref_in vss vss vdd vdd ref_in_b sky130_fd_sc_hd__inv_1
xregb ref_in_b rel_b clear_n vss vss vdd vdd fall_q sky130_fd_sc_hd__dfrtp_1
xrstand rise_q fall_q vss vss vdd vdd rst_n sky130_fd_sc_hd__and2_1

* Bias block, enabled from the start
vbiasen biasin 0 {vdd}
xbiasen biasin vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbias vdd vss bias_en ibias vbias bias

* Control voltage through about 10 kOhm
vctl vctlin 0 {vctl}
xrctl vctlin vctrl vss sky130_fd_pr__res_xhigh_po_0p35 l=1.8

* Drive refbuf through about 2 kOhm. refbuf inverts, so ref_in falls where ref rises.
* Rising edge k of ref comes at t1 + (k-1)*period less e2 + ... + ek, so ek sets how
* early edge k arrives against the ring's natural edge.
vrefin refsrc 0 pwl(0 {vdd}
+ {t1+0*period-(0)} {vdd} {t1+0*period-(0)+edge} 0 {t1+0*period-(0)+10n} 0 {t1+0*period-(0)+10n+edge} {vdd}
+ {t1+1*period-(e2)} {vdd} {t1+1*period-(e2)+edge} 0 {t1+1*period-(e2)+10n} 0 {t1+1*period-(e2)+10n+edge} {vdd}
+ {t1+2*period-(e2+e3)} {vdd} {t1+2*period-(e2+e3)+edge} 0 {t1+2*period-(e2+e3)+10n} 0 {t1+2*period-(e2+e3)+10n+edge} {vdd}
+ {t1+3*period-(e2+e3+e4)} {vdd} {t1+3*period-(e2+e3+e4)+edge} 0 {t1+3*period-(e2+e3+e4)+10n} 0 {t1+3*period-(e2+e3+e4)+10n+edge} {vdd}
+ {t1+4*period-(e2+e3+e4+e5)} {vdd} {t1+4*period-(e2+e3+e4+e5)+edge} 0 {t1+4*period-(e2+e3+e4+e5)+10n} 0 {t1+4*period-(e2+e3+e4+e5)+10n+edge} {vdd}
+ {t1+5*period-(e2+e3+e4+e5+e6)} {vdd} {t1+5*period-(e2+e3+e4+e5+e6)+edge} 0 {t1+5*period-(e2+e3+e4+e5+e6)+10n} 0 {t1+5*period-(e2+e3+e4+e5+e6)+10n+edge} {vdd}
+ {t1+6*period-(e2+e3+e4+e5+e6+e7)} {vdd} {t1+6*period-(e2+e3+e4+e5+e6+e7)+edge} 0 {t1+6*period-(e2+e3+e4+e5+e6+e7)+10n} 0 {t1+6*period-(e2+e3+e4+e5+e6+e7)+10n+edge} {vdd}
+ {t1+7*period-(e2+e3+e4+e5+e6+e7+e8)} {vdd} {t1+7*period-(e2+e3+e4+e5+e6+e7+e8)+edge} 0 {t1+7*period-(e2+e3+e4+e5+e6+e7+e8)+10n} 0 {t1+7*period-(e2+e3+e4+e5+e6+e7+e8)+10n+edge} {vdd}
+ {t1+8*period-(e2+e3+e4+e5+e6+e7+e8+e9)} {vdd} {t1+8*period-(e2+e3+e4+e5+e6+e7+e8+e9)+edge} 0 {t1+8*period-(e2+e3+e4+e5+e6+e7+e8+e9)+10n} 0 {t1+8*period-(e2+e3+e4+e5+e6+e7+e8+e9)+10n+edge} {vdd}
+ {t1+9*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10)} {vdd} {t1+9*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10)+edge} 0 {t1+9*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10)+10n} 0 {t1+9*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10)+10n+edge} {vdd}
+ {t1+10*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11)} {vdd} {t1+10*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11)+edge} 0 {t1+10*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11)+10n} 0 {t1+10*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11)+10n+edge} {vdd}
+ {t1+11*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12)} {vdd} {t1+11*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12)+edge} 0 {t1+11*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12)+10n} 0 {t1+11*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12)+10n+edge} {vdd}
+ {t1+12*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13)} {vdd} {t1+12*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13)+edge} 0 {t1+12*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13)+10n} 0 {t1+12*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13)+10n+edge} {vdd}
+ {t1+13*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14)} {vdd} {t1+13*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14)+edge} 0 {t1+13*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14)+10n} 0 {t1+13*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14)+10n+edge} {vdd}
+ {t1+14*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15)} {vdd} {t1+14*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15)+edge} 0 {t1+14*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15)+10n} 0 {t1+14*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15)+10n+edge} {vdd}
+ {t1+15*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15+e16)} {vdd} {t1+15*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15+e16)+edge} 0 {t1+15*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15+e16)+10n} 0 {t1+15*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15+e16)+10n+edge} {vdd}
+ {t1+16*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15+e16+e17)} {vdd} {t1+16*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15+e16+e17)+edge} 0 {t1+16*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15+e16+e17)+10n} 0 {t1+16*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15+e16+e17)+10n+edge} {vdd}
+ {t1+17*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15+e16+e17+e18)} {vdd} {t1+17*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15+e16+e17+e18)+edge} 0 {t1+17*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15+e16+e17+e18)+10n} 0 {t1+17*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15+e16+e17+e18)+10n+edge} {vdd}
+ {t1+18*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15+e16+e17+e18+e19)} {vdd} {t1+18*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15+e16+e17+e18+e19)+edge} 0 {t1+18*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15+e16+e17+e18+e19)+10n} 0 {t1+18*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15+e16+e17+e18+e19)+10n+edge} {vdd}
+ {t1+19*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15+e16+e17+e18+e19+e20)} {vdd} {t1+19*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15+e16+e17+e18+e19+e20)+edge} 0 {t1+19*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15+e16+e17+e18+e19+e20)+10n} 0 {t1+19*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15+e16+e17+e18+e19+e20)+10n+edge} {vdd}
+ {t1+20*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15+e16+e17+e18+e19+e20+e21)} {vdd} {t1+20*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15+e16+e17+e18+e19+e20+e21)+edge} 0 {t1+20*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15+e16+e17+e18+e19+e20+e21)+10n} 0 {t1+20*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15+e16+e17+e18+e19+e20+e21)+10n+edge} {vdd}
+ {t1+21*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15+e16+e17+e18+e19+e20+e21+e22)} {vdd} {t1+21*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15+e16+e17+e18+e19+e20+e21+e22)+edge} 0 {t1+21*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15+e16+e17+e18+e19+e20+e21+e22)+10n} 0 {t1+21*period-(e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15+e16+e17+e18+e19+e20+e21+e22)+10n+edge} {vdd})
xrsrc refsrc ref_in vss sky130_fd_pr__res_xhigh_po_0p35 l=0.35

* Reference path, ring, taps and divider
xrefbuf vdd vss ref_in vctrl vbias band3 band2 band1 band0 ref refbuf
xring vdd vss ref sel vctrl vbias band3 band2 band1 band0 en n0 n4 ring
xtap vdd vss n0 clk tapbuf
xdut vdd vss clk n4 rst_n inj_en div3 fb sel divider
xrefgate vdd vss ref cmp_en vdd refg gate
xfbgate vdd vss n4 sel cmp_en fbg gate

* Output buffers into 0.2 pF
xbuf200 vdd vss div3 clk200 buffer
xbuf600 vdd vss clk clk600 buffer
cl200 clk200 vss 0.2p
cl600 clk600 vss 0.2p
.control
shell python3 -c "import time; open('wall.start', 'w').write(repr(time.time()))"
let tol = 10e-12
let target = 1 / 600e6

* Time band 0 and band 15 in one short run
* The ring's period is close to linear in the switched cap, so the two ends place every
* band. Band 15 is timed last, when the bias has settled further, because the bands near
* 600 MHz lie close to it.
let p0 = -1
let p15 = -1
tran 5p 23n 0 20p
let ta = -1
let tb = -1
meas tran ta when v(n4)=0.9 rise=1 td=6n
meas tran tb when v(n4)=0.9 rise=2 td=6n
if ta > 0 and tb > ta and tb < 18n
 let p0 = tb - ta
end
let ta = -1
let tb = -1
meas tran ta when v(n4)=0.9 rise=1 td=19.5n
meas tran tb when v(n4)=0.9 rise=2 td=19.5n
if ta > 0 and tb > ta
 let p15 = tb - ta
end
destroy
if p0 <= 0 or p15 <= 0 or p15 >= p0
 echo "capture bench: the band scan found no clean oscillation, no figures"
 quit
end

* Pick the band nearest 600 MHz
let band = floor(15 - 15 * (target - p15) / (p0 - p15) + 0.5)
if band < 0
 let band = 0
end
if band > 15
 let band = 15
end
let pband = p15 + (15 - band) * (p0 - p15) / 15
let x3 = floor(band / 8)
let x2 = floor((band - 8 * x3) / 4)
let x1 = floor((band - 8 * x3 - 4 * x2) / 2)
let x0 = band - 8 * x3 - 4 * x2 - 2 * x1
alterparam scan = 0
alterparam inject = 1
alterparam bit3 = $&x3
alterparam bit2 = $&x2
alterparam bit1 = $&x1
alterparam bit0 = $&x0
echo "ring_band = $&band"

* Restart twice, first released half a period before an injected edge, then on one
* The reference period is 6 % longer than twelve estimated ring cycles, so the ring
* waits at the mux in every period and its natural delay can be measured.
let pa = 12 * pband * 1.06
alterparam period = $&pa
alterparam gob = 0
reset
let dnat = -1
let dlate = -1
let wait_ps = -1
let tmax = target / 100
let tstop = 12e-9 + 6 * pa + 3e-9
tran 2p $&tstop 0 $&tmax
echo "capture bench: restart run done to $&tstop s"
let half = v(vdd)[0] / 2
let refc = v(ref) - half
let n0c = v(n0) - half
let n4c = v(n4) - half
let clkc = v(clk) - half
let selc = v(sel) - half
let fbgc = v(fbg) - half
let tref = vector(8) * 0
let k = 1
while k <= 7
 let tr = -1
 meas tran tr when refc=0 rise=$&k
 let tref[k] = tr
 let k = k + 1
end

* Judge both releases
let release_ok = 1
* A release that misses its clk edge starts one reference period later, which the
* first sel fall after the release shows.
foreach case 1 2
 let tsb = -1
 if $case = 1
  let tfrom = tref[1] + 2e-9
  meas tran tsb when selc=0 fall=1 td=$&tfrom
  let tinj = tref[2]
  let tnext = tref[3]
  if tsb > tref[3]
   let tinj = tref[3]
   let tnext = tref[4]
  end
 else
  let tfrom = tref[4] + 2e-9
  meas tran tsb when selc=0 fall=1 td=$&tfrom
  let tinj = tref[5]
  let tnext = tref[6]
  if tsb > tref[6]
   let tinj = tref[6]
   let tnext = tref[7]
  end
 end
 let tsf = -1
 let tn4f = -1
 meas tran tsf when selc=0 fall=1 td=$&tinj
 meas tran tn4f when n4c=0 fall=1 td=$&tinj
 let restart_sel_ps = (tsf - tinj) * 1e12
 let restart_margin_ps = (tn4f - tsf) * 1e12
 echo "restart_sel_ps = $&restart_sel_ps"
 echo "restart_margin_ps = $&restart_margin_ps"

 * Count clk falls from the injected edge to the next reference edge
 let m = 0
 let last = tinj
 while last < tnext and m < 20
  let m = m + 1
  let last = tnext + 1
  meas tran last when clkc=0 fall=$&m td=$&tinj
 end
 let release_cycles = m - 1

 * The first feedback edge after the restart must be the twelfth n4 rise
 let t12 = -1
 let tfb = -1
 meas tran t12 when n4c=0 rise=12 td=$&tn4f
 meas tran tfb when fbgc=0 rise=1 td=$&tn4f
 let fb_delay_ps = (tfb - t12) * 1e12
 echo "capture bench: release $case, injected edge at $&tinj s, sel falls $&restart_sel_ps ps later, $&release_cycles ring cycles, first feedback edge $&fb_delay_ps ps after the twelfth n4 rise"
 echo "release_cycles = $&release_cycles"
 if fb_delay_ps < 0 or fb_delay_ps > 300
  let release_ok = 0
 end
end
echo "release_fb_ok = $&release_ok"

* Count the ring cycles of a period with injection on
let m = 0
let last = tref[3]
let tnext = tref[4]
let tfrom = tref[3]
while last < tnext and m < 20
 let m = m + 1
 let last = tnext + 1
 meas tran last when clkc=0 fall=$&m td=$&tfrom
end
let count_inj_on = m - 1
echo "count_inj_on = $&count_inj_on"

* Take the natural delay and the injection delay from the last late period
let tn4f = -1
let tnat = -1
let tn0f = -1
let tfrom = tref[3]
meas tran tn4f when n4c=0 fall=1 td=$&tfrom
meas tran tnat when n4c=0 rise=12 td=$&tn4f
meas tran tn0f when n0c=0 fall=1 td=$&tfrom
let dnat = tnat - tref[3]
let dlate = tn0f - tref[3]
let tsr = -1
let tfrom = tnat - 0.9 * dnat / 12
meas tran tsr when selc=0 rise=1 td=$&tfrom
let sel_lead_ps = (tnat - tsr) * 1e12
echo "sel_lead_ps = $&sel_lead_ps"
let wait_ps = (tref[4] - tnat) * 1e12
let dnat_ns = dnat * 1e9
let dlate_ps = dlate * 1e12
echo "capture bench: natural delay $&dnat_ns ns, injection delay $&dlate_ps ps, the ring waited $&wait_ps ps"
destroy
if wait_ps < 100
 echo "capture bench: the calibration period was not late, no capture figures"
 quit
end

* Step the reference late, then early in 25 ps steps
* An early reference moves n0 by more than its lead, about a third more at 300 ps, and
* the next natural edge moves with it, so each early step is aimed that much further.
let nk = 17
let aim = vector(18) * 0
let aim[3] = -300e-12
let aim[4] = -700e-12
let aim[5] = -1100e-12
let k = 6
while k <= nk
 let aim[k] = 250e-12 + (k - 6) * 25e-12
 let k = k + 1
end
let eset = vector(19) * 0
let k = 2
while k <= nk
 let ek = aim[k]
 if k > 6
  let ek = aim[k] + 0.35 * aim[k - 1]
 end
 alterparam e{$&k} = $&ek
 let eset[k] = ek
 let k = k + 1
end

* Lead of each reference edge over its place in a regular train
let lead = vector(19) * 0
let k = 2
while k <= nk + 1
 let lead[k] = lead[k - 1] + eset[k]
 let k = k + 1
end

* Judge the sweep in pauses, each step once the run has passed its next reference edge
* The run stops once the first early step fails and a step of 390 ps or more has been judged,
* since neither window nor slow_start reads a later step. It pauses every 100 time points,
* because a stop on time would place a breakpoint there and change the steps.
alterparam period = $&dnat
alterparam gob = 1
reset
let tstop = 12e-9 + (nk - 1) * dnat + 4e-9
let tring = dnat / 12
let tafter = 3 * tring
let tpause = 12e-9 + 2 * dnat - lead[3] + 1e-9 + tafter
let npoll = 100
stop after $&npoll
tran 2p $&tstop 0 $&tmax
let evec = vector(18) * 0
let ivec = vector(18) * 0
let fvec = vector(18) * 0
let slow_start_ok = 0
let tnat4f = -1
let early_failed = 0
let k = 2
let sweeping = 1
while sweeping > 0
 let tend = time[length(time) - 1]
 let complete = 0
 if tend > tstop - 1e-12
  let complete = 1
 end
 if tend < tpause and complete = 0
  let npoll = length(time) + 100
  delete all
  stop after $&npoll
  resume
  continue
 end
 let half = v(vdd)[0] / 2
 let refc = v(ref) - half
 let n0c = v(n0) - half
 let n4c = v(n4) - half
 let clkc = v(clk) - half
 let fbgc = v(fbg) - half

 * Judge each step whose edges are all in the run so far
 * A step with an edge not yet found waits for more of the run.
 while k <= nk
  let tnext = 12e-9 + k * dnat - lead[k + 1] + 1e-9 + tafter
  if tnext > tend and complete = 0
   break
  end
  let sw_tr = -1
  let sw_trn = -1
  meas tran sw_tr when refc=0 rise=$&k
  let kn = k + 1
  meas tran sw_trn when refc=0 rise=$&kn
  let sw_n0f = -1
  let sw_n0r = -1
  let sw_n4f = -1
  meas tran sw_n0f when n0c=0 fall=1 td=$&sw_tr
  meas tran sw_n0r when n0c=0 rise=1 td=$&sw_n0f
  meas tran sw_n4f when n4c=0 fall=1 td=$&sw_n0f
  let found = 1
  if sw_tr < 0 or sw_trn < 0 or sw_n0f < 0 or sw_n0r < 0 or sw_n4f < 0
   let found = 0
  end
  if sw_trn + tafter > tend
   let found = 0
  end
  if k > 2
   * Natural edge: the twelfth n4 rise after the forced n4 fall of the last period
   let sw_nat = -1
   let sw_fbg = -1
   meas tran sw_nat when n4c=0 rise=12 td=$&tnat4f
   let tfrom = sw_nat - 300e-12
   meas tran sw_fbg when fbgc=0 rise=1 td=$&tfrom
   if sw_nat < 0
    let found = 0
   end

   * A feedback edge not yet found is judged once the run is 300 ps past the natural edge,
   * and clk falls not yet found once it is past the next reference edge.
   if sw_fbg < 0 and sw_nat + 300e-12 > tend
    let found = 0
   end

   * Twelve clk falls from this injection to the next reference edge
   let sw_c12 = -1
   let sw_c13 = -1
   if k < nk
    meas tran sw_c12 when clkc=0 fall=12 td=$&sw_tr
    meas tran sw_c13 when clkc=0 fall=13 td=$&sw_tr
   end
  end
  if found = 0 and complete = 0
   break
  end
  if k > 2
   let ek = sw_nat - sw_tr
   let extra = sw_n0f - sw_tr - dlate
   let clean = 1
   if sw_nat < 0 or sw_n0f < 0 or sw_n0r - sw_n0f < 0.3 * tring
    let clean = 0
   end

   * A natural edge found after the injected one means the ring lost a pulse
   if sw_nat > sw_n0f + 0.45 * tring
    let clean = 0
   end
   if k < nk
    if sw_c12 < 0 or sw_c12 > sw_trn or (sw_c13 > 0 and sw_c13 < sw_trn)
     let clean = 0
    end
   end
   let full = clean
   if extra > tol
    let full = 0
   end
   let evec[k] = ek
   let ivec[k] = ek - extra
   let fvec[k] = full
   let e_ps = ek * 1e12
   let inj_ps = (ek - extra) * 1e12
   let wide_ps = (sw_n0r - sw_n0f) * 1e12
   let c12_ps = (sw_c12 - sw_trn) * 1e12
   let c13_ps = (sw_c13 - sw_trn) * 1e12
   echo "capture bench: period $&k n0 low for $&wide_ps ps after the injection, clk falls 12 and 13 at $&c12_ps and $&c13_ps ps from the next reference edge"
   let fb_ps = (sw_fbg - sw_nat) * 1e12
   if sw_fbg > 0
    echo "capture bench: period $&k early $&e_ps ps, injected $&inj_ps ps, feedback edge $&fb_ps ps after n4, clean $&clean, full $&full"
   else
    echo "capture bench: period $&k early $&e_ps ps, injected $&inj_ps ps, no feedback edge in the run, clean $&clean, full $&full"
   end
   if k >= 6 and slow_start_ok = 0 and ek >= 390e-12
    if full > 0 and sw_fbg > 0 and fb_ps < 300
     let slow_start_ok = 1
    else
     let slow_start_ok = -1
    end
   end
   if k >= 6 and full = 0
    let early_failed = 1
   end
  end
  let tnat4f = sw_n4f
  let k = k + 1
 end

 * Go on to the next step's pause unless the steps judged decide every figure
 let sweeping = 0
 if complete = 0 and k <= nk
  if early_failed = 0 or slow_start_ok = 0
   let sweeping = 1
  end
 end
 if sweeping > 0
  let tpause = 12e-9 + k * dnat - lead[k + 1] + 1e-9 + tafter
  if tpause <= tend
   let tpause = tend + tring
  end
  let npoll = length(time) + 100
  delete all
  stop after $&npoll
  resume
 end
end
let tend_ns = tend * 1e9
let kjudged = k - 1
echo "capture bench: sweep run stopped at $&tend_ns ns with steps 2 to $&kjudged judged"
if slow_start_ok < 0
 let slow_start_ok = 0
end

* Late window: every late step injected in full
let w_late_ps = 0
let k = 3
while k <= 5
 if fvec[k] = 0
  break
 end
 let w_late_ps = -evec[k] * 1e12
 let k = k + 1
end
if k > 5
 echo "capture bench: every late step was injected in full, w_late_ps is a lower bound"
end

* Early window: the largest step in full below the first that was not
* A step that fails leaves the ring out of step, so the steps after it are not judged.
let efail = -1
let k = 6
while k <= nk
 if fvec[k] = 0
  let efail = evec[k]
  break
 end
 let k = k + 1
end
let w_early_ps = 0
let j = 6
while j < k
 if efail < 0 or evec[j] < efail
  if evec[j] * 1e12 > w_early_ps
   let w_early_ps = evec[j] * 1e12
  end
 end
 let j = j + 1
end
if k > nk
 echo "capture bench: every early step was injected in full, w_early_ps is a lower bound"
else
 let efail_ps = aim[k] * 1e12
 echo "capture bench: period $&k, aimed $&efail_ps ps early, was the first early step not injected in full"
end
let w_sum_ps = w_early_ps + w_late_ps
echo "slow_start_ok = $&slow_start_ok"
echo "w_early_ps = $&w_early_ps"
echo "w_late_ps = $&w_late_ps"
echo "w_sum_ps = $&w_sum_ps"
shell python3 -c "import time; print('run_wall_s ' + chr(61) + ' %.1f' % (time.time() - float(open('wall.start').read())))"
quit
.endc

.end
