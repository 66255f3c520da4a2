Divider duty bench

.include ../circuit/starve.spice
.include ../circuit/ring.spice
.include ../circuit/tapbuf.spice
.include ../circuit/divider.spice
.include ../circuit/buffer.spice
.include ../circuit/bias.spice
.include ../circuit/gate.spice

.param vctl=0.85 bit3=0 bit2=0 bit1=0 bit0=0 scan=1 tswitch=18n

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

* Enable the ring after the operating point so it starts from a clean edge
ven enin 0 pwl(0 0 1n 0 1.05n {vdd})
xen enin vss vss vdd vdd en sky130_fd_sc_hd__buf_2

* Hold the ring's sel and ref low so it runs free
vsel selin 0 0
xsel selin vss vss vdd vdd ringsel sky130_fd_sc_hd__buf_2
vref refin 0 0
xref refin vss vss vdd vdd ref sky130_fd_sc_hd__buf_2

* Release the divider once the ring runs, injection off
vrst rstin 0 pwl(0 0 4n 0 4.05n {vdd})
xrst rstin vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2
vinj injin 0 0
xinj injin vss vss vdd vdd inj_en sky130_fd_sc_hd__buf_2

* Bias block, enabled from the start
vbiasen biasin 0 {vdd}
xbiasen biasin vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbias vdd vss bias_en ibias vbias bias

* Control voltage through about 10 kOhm
vctl vctlin 0 {vctl}
xrctl vctlin vctrl vss sky130_fd_pr__res_xhigh_po_0p35 l=1.8

* Ring, tap buffer and divider
xring vdd vss ref ringsel vctrl vbias band3 band2 band1 band0 en n0 n4 ring
xtap vdd vss n0 clk tapbuf
xdut vdd vss clk n4 rst_n inj_en div3 fb sel divider

* Output buffers into 0.2 pF
xbuf200 vdd vss div3 clk200 buffer
xbuf600 vdd vss clk clk600 buffer
cl200 clk200 vss 0.2p
cl600 clk600 vss 0.2p

* Load sel with fbgate and a copy of the mux select devices
xfbgate vdd vss n4 sel inj_en fbg gate
xmseln selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmselp selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmselfp vdd sel vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmselrn vss sel vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.control
shell python3 -c "import time; open('wall.start', 'w').write(repr(time.time()))"

* Time the duty from 30 ns, once the starving bias has settled
* Timed from 20 ns, both duties read 0.1 to 0.16 % high at the slow and cold crossing.
let settle = 30e-9
let nper = 1
let target = 1 / 600e6

* Time band 0 and band 15 in one short run
* The ring's period is close to linear in the switched cap, so the two ends place every
* band. Band 15 is timed last, when the bias has settled further, because the bands near
* 600 MHz lie close to it.
let p0 = -1
let p15 = -1
tran 5p 23n 0 40p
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
 echo "divider bench: the band scan found no clean oscillation, no figures"
 quit
end
let fscan0 = 1e-6 / p0
let fscan15 = 1e-6 / p15
echo "divider bench: band 0 runs at $&fscan0 MHz and band 15 at $&fscan15 MHz"

* Pick the band nearest 600 MHz
let band = floor(15 - 15 * (target - p15) / (p0 - p15) + 0.5)
if band < 0
 let band = 0
end
if band > 15
 let band = 15
end
let x3 = floor(band / 8)
let x2 = floor((band - 8 * x3) / 4)
let x1 = floor((band - 8 * x3 - 4 * x2) / 2)
let x0 = band - 8 * x3 - 4 * x2 - 2 * x1
alterparam scan = 0
alterparam bit3 = $&x3
alterparam bit2 = $&x2
alterparam bit1 = $&x1
alterparam bit0 = $&x0
reset
echo "ring_band = $&band"

* Run the chosen band past the bias settling and measure one 200 MHz period
let tstop = settle + (nper + 1) * 3 * target * 1.2
let tmax = target / 100
stop when time > $&settle
tran 2p $&tstop 0 $&tmax

* Stop the run just after the last edge that the duty needs
* The run pauses at the first rise of clk200 after settle. The measuring window then ends
* one clk200 period after it, or four clk600 periods after settle if that is later.
let half = v(vdd)[0] / 2
let tfrom = settle - 4.5e-9
meas tran early_rise when v(clk600)=$&half rise=1 td=$&tfrom
meas tran next_rise when v(clk600)=$&half rise=2 td=$&tfrom
let period = next_rise - early_rise
let level = v(clk200)[length(v(clk200)) - 1]
if level > half
 delete all
 stop when v(clk200) < $&half
 resume
end
delete all
stop when v(clk200) > $&half
resume
let rise200 = time[length(time) - 1]
let tend = rise200 + 3 * nper * period
if settle + (3 * nper + 1) * period > tend
 let tend = settle + (3 * nper + 1) * period
end
let tend = tend + period / 4
delete all
stop when time > $&tend
resume
echo "divider bench: transient done to $&tend s"

* Measure each duty from edge times, rising edge to rising edge
let half = v(vdd)[0] / 2
let c200 = v(clk200) - half
let c600 = v(clk600) - half
let good = 1
foreach scale 1 3
 if $scale = 1
  set signal = c200
 else
  set signal = c600
 end
 let ncyc = $scale * nper
 let first = -1
 meas tran first when $signal=0 rise=1 td=$&settle
 if first < 0
  let good = 0
 end
 let high = 0
 let k = 1
 while k <= ncyc and good > 0
  let tr = -1
  let tf = -1
  meas tran tr when $signal=0 rise=$&k td=$&settle
  meas tran tf when $signal=0 fall=1 td=$&tr
  if tr > 0 and tf > tr
   let high = high + tf - tr
  else
   let good = 0
  end
  let k = k + 1
 end
 let last = -1
 let kend = ncyc + 1
 meas tran last when $signal=0 rise=$&kend td=$&settle
 if last <= first
  let good = 0
 end
 if good > 0
  if $scale = 1
   let duty_c200 = 100 * high / (last - first)
   let period_c200 = (last - first) / ncyc
  else
   let duty_c600 = 100 * high / (last - first)
   let period_c600 = (last - first) / ncyc
  end
 end
end

if good > 0
 let duty_pct = duty_c200
 let clk600_duty_pct = duty_c600
 let f_ring_mhz = 1e-6 / period_c600
 echo "duty_pct = $&duty_pct"
 echo "clk600_duty_pct = $&clk600_duty_pct"
 echo "f_ring_mhz = $&f_ring_mhz"
else
 echo "divider bench: an edge was missing in the measuring window, no figures"
end
shell python3 -c "import time; print('run_wall_s ' + chr(61) + ' %.1f' % (time.time() - float(open('wall.start').read())))"
quit
.endc

.end
