Detector and pump static phase error

.include ../circuit/starve.spice
.include ../circuit/bias.spice
.include ../circuit/gate.spice
.include ../circuit/pfd.spice
.include ../circuit/arbiter.spice
.include ../circuit/lockwin.spice
.include ../circuit/pump.spice
.include ../circuit/hold.spice
.include ../circuit/ring.spice
.include ../circuit/tapbuf.spice

.param vc=0.85 amp=0 ringen=0 dta=0 dtb=0 dtc=0
.param tr4=0 tr3=0 tr2=0 tr1=0 tr0=0
.param bit3=0 bit2=0 bit1=0 bit0=0

* Power the deck
vsup vdd 0 {vdd}
vgnd vss 0 0
vhalf half 0 {vdd/2}

* Hold the controls high through register stand-ins
vhigh high 0 {vdd}
xben high vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xbhold high vss vss vdd vdd hold_n sky130_fd_sc_hd__buf_2
xbcmp high vss vss vdd vdd cmp_en sky130_fd_sc_hd__buf_2
xbsel high vss vss vdd vdd sel sky130_fd_sc_hd__buf_2

* Set the trim code
vt4 t4in 0 {tr4*vdd}
vt3 t3in 0 {tr3*vdd}
vt2 t2in 0 {tr2*vdd}
vt1 t1in 0 {tr1*vdd}
vt0 t0in 0 {tr0*vdd}
xbt4 t4in vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbt3 t3in vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbt2 t2in vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbt1 t1in vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbt0 t0in vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2

* Start the bias
xbias vdd vss en ibias vbias bias

* Drive reference and feedback with the slew of n4, through about 1 kOhm
* The pair at 1 ns sets the detector's state after the operating point. The pairs at 5, 10
* and 15 ns are measured, each in its own window; dta, dtb and dtc move their feedback late.
vref refsrc 0 pwl(0 0 1n 0 1.25n {amp*vdd} 3.25n {amp*vdd} 3.5n 0
+ 5n 0 5.25n {amp*vdd} 7.25n {amp*vdd} 7.5n 0
+ 10n 0 10.25n {amp*vdd} 12.25n {amp*vdd} 12.5n 0
+ 15n 0 15.25n {amp*vdd} 17.25n {amp*vdd} 17.5n 0)
vfb fbsrc 0 pwl(0 0 1n 0 1.25n {amp*vdd} 1.85n {amp*vdd} 2.1n 0
+ {5n+dta} 0 {5.25n+dta} {amp*vdd} {5.85n+dta} {amp*vdd} {6.1n+dta} 0
+ {10n+dtb} 0 {10.25n+dtb} {amp*vdd} {10.85n+dtb} {amp*vdd} {11.1n+dtb} 0
+ {15n+dtc} 0 {15.25n+dtc} {amp*vdd} {15.85n+dtc} {amp*vdd} {16.1n+dtc} 0)
xrref refsrc refin vss sky130_fd_pr__res_high_po_0p35 l=1.1
xrfb fbsrc fbin vss sky130_fd_pr__res_high_po_0p35 l=1.1

* Gate, detect, pump and hold
xrefgate vdd vss refin cmp_en high refg gate
xfbgate vdd vss fbin sel cmp_en fbg gate
xpfd vdd vss refg fbg ibias up dn upb dnb miss pfd
xpump vdd vss up dn upb dnb en hold_n trim4 trim3 trim2 trim1 trim0 ibias pout vhold vguard pump
xhold vdd vss pout vhold hold_n vguard hold

* Decide early or late and load the gate outputs as the top does
xarb vdd vss refg fbg early arbiter
xwin vdd vss refg fbg vbias in_window lockwin
cl_early early vss 5f
cl_win in_window vss 5f

* Hold the loop capacitor node
vhold vhold 0 {vc}

* Run the ring free to find the 600 MHz control voltage
* The ring runs only while the detector is idle, and the detector only while the ring is stopped.
vb3 b3in 0 {bit3*vdd}
vb2 b2in 0 {bit2*vdd}
vb1 b1in 0 {bit1*vdd}
vb0 b0in 0 {bit0*vdd}
xbb3 b3in vss vss vdd vdd band3 sky130_fd_sc_hd__buf_2
xbb2 b2in vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
xbb1 b1in vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xbb0 b0in vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2
vren renin 0 pwl(0 0 1n 0 1.05n {ringen*vdd})
xbren renin vss vss vdd vdd ring_en sky130_fd_sc_hd__buf_2
xbrref vss vss vss vdd vdd ring_ref sky130_fd_sc_hd__buf_2
xbrsel vss vss vss vdd vdd ring_sel sky130_fd_sc_hd__buf_2
* The ring search moves vctrl and the band bits while its run is paused
vring vring 0 pwl(0 0.85 1n 0.85)
xring vdd vss ring_ref ring_sel vring vbias band3 band2 band1 band0 ring_en n0 n4 ring
xtap vdd vss n0 clk tapbuf
xgload vdd vss n4 vss vss nc_gate gate

* Start the operating point near the working state
* Without this, gmin stepping in some mismatch samples drives the body model of the kit
* resistors in the dump buffer out of range and voids the run.
.nodeset v(xpump.dump)=0.9 v(xpump.cz)=0.9 v(vguard)=0.9 v(xpump.ob)=0.75 v(xpump.oa)=0.75
.nodeset v(vbias)=0.79 v(ibias)=0.54

.control
* Keep state in control variables, since each run's vectors go with its plot
set nfail = 0

* Time the ring in one run, paused at each change of band or vctrl
* The bands step by a near-constant ratio, so band 0 and band 15 at mid window give the
* highest band that stays at or below 600 MHz there, which the logic's band search picks.
* Band 0 is timed from 30 ns, once the starving bias has settled, and band 15 from 3 ns
* after its switch, which moves the bias far less than the start does. The bias takes 25 ns to
* follow a step of vctrl (time constant near 7 ns at ss), so each end of the chosen band is
* timed 25 ns after its step.
* Each period is looked for at a first pause and, for a slow band, again at a later one.
* Only ta, tb, t3 and t4 may fail a measure, so every ring timing uses those names.
echo "pfd_pump: ring search"
alterparam amp = 0
alterparam ringen = 1
reset
stop when time > 36n
tran 20p 200n 0 40p
let rail = v(vdd)[0]
let fbottom = 0
let ftop = 0
let tnow = 36n
let tfrom = 30n
let ta = 0
let tb = 0
meas tran ta when v(n4)=v(half) rise=1 td=$&tfrom
meas tran tb when v(n4)=v(half) rise=2 td=$&tfrom
if tb <= ta
  let tnow = 40n
  delete all
  stop when time > $&tnow
  resume
  meas tran ta when v(n4)=v(half) rise=1 td=$&tfrom
  meas tran tb when v(n4)=v(half) rise=2 td=$&tfrom
end
if tb > ta
  let fbottom = 1/(tb - ta)
else
  let nf = $nfail + 1
  set nfail = $&nf
end
echo "pfd_pump: band 0 f_hz at 0.85 V" $&fbottom

* Switch to band 15
alter vb3 dc = $&rail
alter vb2 dc = $&rail
alter vb1 dc = $&rail
alter vb0 dc = $&rail
let tfrom = tnow + 3n
let tlast = tnow + 7n
let tnow = tnow + 5n
delete all
stop when time > $&tnow
resume
let ta = 0
let tb = 0
meas tran ta when v(n4)=v(half) rise=1 td=$&tfrom
meas tran tb when v(n4)=v(half) rise=2 td=$&tfrom
if tb <= ta
  let tnow = tlast
  delete all
  stop when time > $&tnow
  resume
  meas tran ta when v(n4)=v(half) rise=1 td=$&tfrom
  meas tran tb when v(n4)=v(half) rise=2 td=$&tfrom
end
if tb > ta
  let ftop = 1/(tb - ta)
else
  let nf = $nfail + 1
  set nfail = $&nf
end
echo "pfd_pump: band 15 f_hz at 0.85 V" $&ftop
let band = 0
if fbottom > 0 and ftop > fbottom
  let band = floor(15*ln(600e6/fbottom)/ln(ftop/fbottom))
end
if band < 0
  let band = 0
end
if band > 15
  let band = 15
end
set band = $&band

* Time the band at both ends of the window, and move one band if needed
* Each change of vctrl ramps over 200 ps from just after the pause. A v600 that the
* second band does not reach either is a failed search, not a clamp to the window's end.
let vnow = 0.85
set v600 = 0
foreach attempt 1 2
  if $v600 = 0
    let x3 = floor($band/8)
    let x2 = floor(($band - 8*x3)/4)
    let x1 = floor(($band - 8*x3 - 4*x2)/2)
    let x0 = $band - 8*x3 - 4*x2 - 2*x1
    let b3 = x3*rail
    let b2 = x2*rail
    let b1 = x1*rail
    let b0 = x0*rail
    alter vb3 dc = $&b3
    alter vb2 dc = $&b2
    alter vb1 dc = $&b1
    alter vb0 dc = $&b0

    * Time the low end at 0.5 V
    let tr0 = tnow + 50p
    let tr1 = tnow + 250p
    alter @vring[pwl] = [ 0 $&vnow $&tr0 $&vnow $&tr1 0.5 ]
    let tfrom = tnow + 25n
    let tlast = tfrom + 6n
    let tnow = tfrom + 4.5n
    delete all
    stop when time > $&tnow
    resume
    let ta = 0
    let tb = 0
    meas tran ta when v(n4)=v(half) rise=1 td=$&tfrom
    meas tran tb when v(n4)=v(half) rise=2 td=$&tfrom
    if tb <= ta
      let tnow = tlast
      delete all
      stop when time > $&tnow
      resume
      meas tran ta when v(n4)=v(half) rise=1 td=$&tfrom
      meas tran tb when v(n4)=v(half) rise=2 td=$&tfrom
    end

    * Time the high end at 1.2 V
    let tr0 = tnow + 50p
    let tr1 = tnow + 250p
    alter @vring[pwl] = [ 0 0.5 $&tr0 0.5 $&tr1 1.2 ]
    let vnow = 1.2
    let tfrom = tnow + 25n
    let tlast = tfrom + 5n
    let tnow = tfrom + 3.5n
    delete all
    stop when time > $&tnow
    resume
    let t3 = 0
    let t4 = 0
    meas tran t3 when v(n4)=v(half) rise=1 td=$&tfrom
    meas tran t4 when v(n4)=v(half) rise=2 td=$&tfrom
    if t4 <= t3
      let tnow = tlast
      delete all
      stop when time > $&tnow
      resume
      meas tran t3 when v(n4)=v(half) rise=1 td=$&tfrom
      meas tran t4 when v(n4)=v(half) rise=2 td=$&tfrom
    end

    let flo = 0
    let fhi = 0
    if tb > ta and t4 > t3
      let flo = 1/(tb - ta)
      let fhi = 1/(t4 - t3)
    else
      let nf = $nfail + 1
      set nfail = $&nf
    end
    echo "pfd_pump: band" $band "f_hz at 0.5 V" $&flo "at 1.2 V" $&fhi
    let next = $band
    if fhi < 600e6 and $band < 15
      let next = $band + 1
    end
    if flo > 600e6 and $band > 0
      let next = $band - 1
    end
    if next = $band or $attempt = 2
      if fhi < 600e6 or flo > 600e6
        echo "pfd_pump: 600 MHz lies outside band" $band
        let nf = $nfail + 1
        set nfail = $&nf
      end
      let v600 = 0.85
      if fhi > flo
        let v600 = 0.5 + (600e6 - flo)*0.7/(fhi - flo)
      end
      if v600 < 0.5
        let v600 = 0.5
      end
      if v600 > 1.2
        let v600 = 1.2
      end
      set v600 = $&v600
    else
      set band = $&next
    end
  end
end
destroy all
echo "band600 =" $band
echo "v600 =" $v600

* Run the detector and pump at v600 with the ring stopped, in the chosen band
let x3 = floor($band/8)
let x2 = floor(($band - 8*x3)/4)
let x1 = floor(($band - 8*x3 - 4*x2)/2)
let x0 = $band - 8*x3 - 4*x2 - 2*x1
alterparam bit3 = $&x3
alterparam bit2 = $&x2
alterparam bit1 = $&x1
alterparam bit0 = $&x0
alterparam ringen = 0
alterparam amp = 1
alterparam vc = $v600

* Measure code 0 at zero offset, with feedback 250 ps late and 250 ps early
* The offsets stay inside the pulse bound, which would cut a longer pulse short.
echo "pfd_pump: untrimmed"
alterparam dta = 0
alterparam dtb = 250e-12
alterparam dtc = -250e-12
reset
tran 16p 20.1n 0 16p
meas tran q0 integ i(vhold) from=4.5n to=9.5n
meas tran qlate integ i(vhold) from=9.5n to=13.5n
meas tran qearly integ i(vhold) from=13.5n to=20n
let iup = (qlate - q0)/250e-12
let idn = (q0 - qearly)/250e-12
let untrimmed = -q0/iup
set q0 = $&q0
set iup = $&iup
set idn = $&idn
set untrimmed = $&untrimmed
let high = v(vdd)[0]
set high = $&high
destroy all
echo "pfd_pump: code 0 charge" $q0 "untrimmed error" $untrimmed

* Find the error at which the arbiter's decision changes, by bisection over seven pairs
* The arbiter's bit is high when feedback leads by more than this flip point, so at a code whose
* charge is zero at an error below it the arbiter answers early. The pairs come every 5 ns in one
* run with the pump at code 0, and the run pauses after each pair to place the next. An eighth
* pair at the flip point gives code 0's charge there. Both sources are written as point lists,
* four points a pulse; pulse 0 sets the detector's state after the operating point, and pairs
* not yet placed sit at the last midpoint.
echo "pfd_pump: arbiter"
set lo = -40e-12
set hi = 24e-12
let mid = ($lo + $hi)/2
set mid = $&mid
foreach k 1 2 3 4 5 6 7 8
  set m$k = $mid
end
reset
foreach k 1 2 3 4 5 6 7 8
  let index = vector(74) - 2
  let pair = floor(index/8)
  let slot = index - 8*pair
  let odd = slot - 2*floor(slot/2)
  let start = 5e-9*pair + 1e-9*(pair eq 0)
  let shift = (pair eq 1)*($m1) + (pair eq 2)*($m2) + (pair eq 3)*($m3) + (pair eq 4)*($m4) + (pair eq 5)*($m5) + (pair eq 6)*($m6) + (pair eq 7)*($m7) + (pair eq 8)*($m8)
  let levels = $high*((slot eq 3) + (slot eq 5))
  let fb_steps = 0.25e-9*(slot eq 2) + 0.85e-9*(slot eq 4) + 1.1e-9*(slot eq 6)
  let ref_steps = 0.25e-9*(slot eq 2) + 2.25e-9*(slot eq 4) + 2.5e-9*(slot eq 6)
  let fb_points = (index ge 0)*((1 - odd)*(start + shift + fb_steps) + odd*levels)
  let ref_points = (index ge 0)*((1 - odd)*(start + ref_steps) + odd*levels)
  alter @vref[pwl] = ref_points
  alter @vfb[pwl] = fb_points
  let pause = 5e-9*$k + 4.6e-9
  let read = 5e-9*$k + 4.5e-9
  let from = 5e-9*$k - 0.5e-9
  set read = $&read
  set from = $&from
  set pause = $&pause
  delete all
  stop when time > $pause
  if $k = 1
    tran 16p 44.7n 0 16p
  else
    resume
  end
  if $k < 8
    meas tran vote find v(early) at=$read
    let bit = vote gt $high/2
    if bit = 1
      set lo = $mid
    else
      set hi = $mid
    end
    let mid = ($lo + $hi)/2
    set mid = $&mid
    let next = $k + 1
    set m$&next = $mid
  else
    meas tran qflip integ i(vhold) from=$from to=$pause
    set qbase = $&qflip
  end
end
destroy all
set flip = $mid
echo "pfd_pump: arbiter flips at" $flip
if $lo = -40e-12 or $hi = 24e-12
  echo "pfd_pump: the arbiter's flip lies outside the search"
  let nf = $nfail + 1
  set nfail = $&nf
end

* Search the trim as pump_trim does, sign bit first, on the arbiter's decision
* The product waits 24 reference cycles and votes over 16 at each step. The bench holds vctrl
* and has no loop, so a code's vote is the arbiter's decision at the error where that code's
* charge is zero: early when the charge at the flip point is positive. One settled pair at the
* flip point stands in for the votes. The charge is a straight line in the code to within half
* a step, so once the second step has given its slope, a trial more than one step from the zero
* crossing takes its sign from the line and is not simulated. pump_trim counts a vote late when
* early is low, keeps the bit while most votes are late, and a search that kept no bit votes
* again at the bottom code.
alterparam dta = $flip
set offset = 0
set slope = 0
set qfinal = 0
set qfinal_run = 0
set qlow = 0
set qlow_run = 0
foreach w 16 8 4 2 1 0
  if $w > 0
    let trial = $offset + $w
  else
    let trial = 0
  end
  let code = trial - 16
  if $w > 0 or $offset = 0
    let tc = code
    if code < 0
      let tc = code + 32
    end
    let y4 = floor(tc/16)
    let y3 = floor((tc - 16*y4)/8)
    let y2 = floor((tc - 16*y4 - 8*y3)/4)
    let y1 = floor((tc - 16*y4 - 8*y3 - 4*y2)/2)
    let y0 = tc - 16*y4 - 8*y3 - 4*y2 - 2*y1
    alterparam tr4 = $&y4
    alterparam tr3 = $&y3
    alterparam tr2 = $&y2
    alterparam tr1 = $&y1
    alterparam tr0 = $&y0
    set trialcode = $&trial
    set signed = $&code
    let qline = $qbase + code*$slope
    set measured = 1
    if code = 0
      set qtrial = $qbase
      echo "pfd_pump: trim 0 charge at the flip" $qtrial
    else
      if $slope > 0 and abs(qline) > $slope
        set qtrial = $&qline
        set measured = 0
        echo "pfd_pump: trim" $signed "charge at the flip" $qtrial "from the line"
      else
        reset
        tran 16p 10.1n 0 16p
        meas tran q integ i(vhold) from=4.5n to=10n
        set qtrial = $&q
        if $slope = 0
          let qstep = (q - $qbase)/code
          if qstep > 0
            set slope = $&qstep
          end
        end
        destroy all
        echo "pfd_pump: trim" $signed "charge at the flip" $qtrial
      end
    end
    if $trialcode = 1
      set qlow = $qtrial
      set qlow_run = $measured
    end

    * Count the vote as pump_trim does
    set late = 1
    if $qtrial > 0
      set late = 0
    end
    if $late = 1
      if $w > 0
        set offset = $trialcode
        set qfinal = $qtrial
        set qfinal_run = $measured
      else
        set offset = 1
        set qfinal = $qlow
        set qfinal_run = $qlow_run
      end
    else
      if $w = 0
        set qfinal = $qtrial
        set qfinal_run = $measured
      end
    end
  end
end
set rail = 0
if $offset = 0 or $offset = 31
  set rail = 1
end
let final = $offset - 16
set final = $&final
echo "pfd_pump: final code" $final

* Take the final code's charge at the flip point, simulated where the line gave it
if $qfinal_run = 0
  let tc = $final
  if tc < 0
    let tc = tc + 32
  end
  let y4 = floor(tc/16)
  let y3 = floor((tc - 16*y4)/8)
  let y2 = floor((tc - 16*y4 - 8*y3)/4)
  let y1 = floor((tc - 16*y4 - 8*y3 - 4*y2)/2)
  let y0 = tc - 16*y4 - 8*y3 - 4*y2 - 2*y1
  alterparam tr4 = $&y4
  alterparam tr3 = $&y3
  alterparam tr2 = $&y2
  alterparam tr1 = $&y1
  alterparam tr0 = $&y0
  reset
  tran 16p 10.1n 0 16p
  meas tran q integ i(vhold) from=4.5n to=10n
  set qfinal = $&q
  destroy all
  echo "pfd_pump: final code charge at the flip" $qfinal
end

* Report the figures
if $nfail > 0
  echo "pfd_pump: the ring or arbiter search failed" $nfail "times, no figures"
  quit 1
end
* Move from the flip point by the final code's charge over the pump current on its side
let gain = $idn
if $qfinal < 0
  let gain = $iup
end
let err = $flip - $qfinal/gain
let static_error_ps = abs(err)*1e12
let arbiter_flip_ps = $flip*1e12
let trim_code = $final
let trim_rail = $rail
let untrimmed_error_ps = $untrimmed*1e12
let icp_up_ua = $iup*1e6
let icp_dn_ua = $idn*1e6
let icp_ua = (icp_up_ua + icp_dn_ua)/2
echo "static_error_ps =" $&static_error_ps
echo "trim_code =" $&trim_code
echo "trim_rail =" $&trim_rail
echo "arbiter_flip_ps =" $&arbiter_flip_ps
echo "untrimmed_error_ps =" $&untrimmed_error_ps
echo "icp_up_ua =" $&icp_up_ua
echo "icp_dn_ua =" $&icp_dn_ua
echo "icp_ua =" $&icp_ua
.endc

.end
