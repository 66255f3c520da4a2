Detector pulse bound and missed-reference flag

.include ../circuit/bias.spice
.include ../circuit/gate.spice
.include ../circuit/pfd.spice
.include ../circuit/pump.spice
.include ../circuit/refdet.spice

.param vc=0.85

* Power the deck
vsup vdd 0 {vdd}
vgnd vss 0 0
vhalf half 0 {vdd/2}

* Hold the controls high through register stand-ins
vhigh high 0 {vdd}
xben high vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xbcmp high vss vss vdd vdd cmp_en sky130_fd_sc_hd__buf_2
xbsel high vss vss vdd vdd sel sky130_fd_sc_hd__buf_2
xbt4 vss vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbt3 vss vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbt2 vss vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbt1 vss vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbt0 vss vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2

* Drive the divider reset
* Low to start, to clear the flag at 24 and 39 ns, from 43 to 47 ns around a lone feedback
* edge, and from 50 ns on for 0.7 ns, ending 1.6 ns before the first pair of each case.
vrst rstsrc 0 pwl(0 0 2.5n 0 2.6n {vdd} 24n {vdd} 24.1n 0 25n 0 25.1n {vdd}
+ 39n {vdd} 39.1n 0 40n 0 40.1n {vdd} 43n {vdd} 43.1n 0 47n 0 47.1n {vdd}
+ 47.6n {vdd} 47.7n 0 48.3n 0 48.4n {vdd} 57.6n {vdd} 57.7n 0 58.3n 0 58.4n {vdd}
+ 67.6n {vdd} 67.7n 0 68.3n 0 68.4n {vdd} 77.6n {vdd} 77.7n 0 78.3n 0 78.4n {vdd}
+ 87.6n {vdd} 87.7n 0 88.3n 0 88.4n {vdd} 97.6n {vdd} 97.7n 0 98.3n 0 98.4n {vdd})
xbrst rstsrc vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2

* Start the bias
xbias vdd vss en ibias vbias bias

* Drive reference and feedback with the slew of n4, through about 1 kOhm
* 1 ns: both together, to set the detector state. The reference is still high at the release,
* so its fall arms the flag. 5 ns: feedback 300 ps early. 10 ns: reference 300 ps early.
* 15 ns: reference alone. 20 ns: feedback alone, reference low. 27 ns: both together, the
* first pair after the clear. 30 ns: the reference rises and stays high. 35 and 45 ns:
* feedback alone, reference high.
* From 50 ns a pair every 5 ns, two after each release: the first pair at 50, 60 and 70 ns
* has the feedback 450, 700 and 1200 ps early, and the second pair at 85, 95 and 105 ns has
* the same errors.
vref refsrc 0 pwl(0 0 1n 0 1.25n {vdd} 3.25n {vdd} 3.5n 0
+ 5n 0 5.25n {vdd} 7.25n {vdd} 7.5n 0
+ 10n 0 10.25n {vdd} 12.25n {vdd} 12.5n 0
+ 15n 0 15.25n {vdd} 17.25n {vdd} 17.5n 0
+ 27n 0 27.25n {vdd} 29.25n {vdd} 29.5n 0
+ 30n 0 30.25n {vdd}
+ 47.5n {vdd} 47.75n 0 50n 0 50.25n {vdd} 52.25n {vdd} 52.5n 0
+ 55n 0 55.25n {vdd} 57.25n {vdd} 57.5n 0 60n 0 60.25n {vdd} 62.25n {vdd} 62.5n 0
+ 65n 0 65.25n {vdd} 67.25n {vdd} 67.5n 0 70n 0 70.25n {vdd} 72.25n {vdd} 72.5n 0
+ 75n 0 75.25n {vdd} 77.25n {vdd} 77.5n 0 80n 0 80.25n {vdd} 82.25n {vdd} 82.5n 0
+ 85n 0 85.25n {vdd} 87.25n {vdd} 87.5n 0 90n 0 90.25n {vdd} 92.25n {vdd} 92.5n 0
+ 95n 0 95.25n {vdd} 97.25n {vdd} 97.5n 0 100n 0 100.25n {vdd} 102.25n {vdd} 102.5n 0
+ 105n 0 105.25n {vdd} 107.25n {vdd} 107.5n 0)
vfb fbsrc 0 pwl(0 0 1n 0 1.25n {vdd} 1.85n {vdd} 2.1n 0
+ 4.7n 0 4.95n {vdd} 5.55n {vdd} 5.8n 0
+ 10.3n 0 10.55n {vdd} 11.15n {vdd} 11.4n 0
+ 20n 0 20.25n {vdd} 20.85n {vdd} 21.1n 0
+ 27n 0 27.25n {vdd} 27.85n {vdd} 28.1n 0
+ 35n 0 35.25n {vdd} 35.85n {vdd} 36.1n 0
+ 45n 0 45.25n {vdd} 45.85n {vdd} 46.1n 0
+ 49.55n 0 49.8n {vdd} 50.4n {vdd} 50.65n 0 55n 0 55.25n {vdd} 55.85n {vdd} 56.1n 0
+ 59.3n 0 59.55n {vdd} 60.15n {vdd} 60.4n 0 65n 0 65.25n {vdd} 65.85n {vdd} 66.1n 0
+ 68.8n 0 69.05n {vdd} 69.65n {vdd} 69.9n 0 75n 0 75.25n {vdd} 75.85n {vdd} 76.1n 0
+ 80n 0 80.25n {vdd} 80.85n {vdd} 81.1n 0 84.55n 0 84.8n {vdd} 85.4n {vdd} 85.65n 0
+ 90n 0 90.25n {vdd} 90.85n {vdd} 91.1n 0 94.3n 0 94.55n {vdd} 95.15n {vdd} 95.4n 0
+ 100n 0 100.25n {vdd} 100.85n {vdd} 101.1n 0 103.8n 0 104.05n {vdd} 104.65n {vdd} 104.9n 0)
xrref refsrc refin vss sky130_fd_pr__res_high_po_0p35 l=1.1
xrfb fbsrc fbin vss sky130_fd_pr__res_high_po_0p35 l=1.1

* Gate, detect and pump into a held vctrl
xrefgate vdd vss refin cmp_en high refg gate
xfbgate vdd vss fbin sel cmp_en fbg gate
xpfd vdd vss refg fbg ibias up dn upb dnb miss pfd
xpump vdd vss up dn upb dnb en en trim4 trim3 trim2 trim1 trim0 ibias vhold vhold vguard pump
xrefdet vdd vss refin refg fbg ibias miss rst_n ref_lost ref_ok refdet
vhold vhold 0 {vc}

* Load the gate outputs like the arbiter and lockwin inputs, and the flags like the logic
xlref1 refg vss vss vdd vdd nref1 sky130_fd_sc_hd__inv_1
xlref2 refg vss vss vdd vdd nref2 sky130_fd_sc_hd__inv_1
xlfb1 fbg vss vss vdd vdd nfb1 sky130_fd_sc_hd__inv_1
xlfb2 fbg vss vss vdd vdd nfb2 sky130_fd_sc_hd__inv_1
xlok1 vdd vss ref_ok vdd vdd nc_ok1 gate
xlok2 vdd vss ref_ok vdd vdd nc_ok2 gate
xlok3 vdd vss ref_ok vdd vdd nc_ok3 gate
xllost ref_lost vss vss vdd vdd nlost sky130_fd_sc_hd__inv_1

* Start the operating point near the working state
.nodeset v(xpump.dump)=0.9 v(xpump.cz)=0.9 v(vguard)=0.9 v(xpump.ob)=0.75 v(xpump.oa)=0.75
.nodeset v(vbias)=0.79 v(ibias)=0.54

.control
tran 5p 108n 0 5p
set nfail = 0

* Measure the pairs with 300 ps of error in each order
* A pulse that is missing reads as a failure: every width starts at -1.
foreach slot 5 10
  let from = $slot*1e-9 - 0.5e-9
  let to = $slot*1e-9 + 3e-9
  set from = $&from
  set to = $&to
  let uprise = -1
  let upfall = -2
  let dnrise = -1
  let dnfall = -2
  meas tran uprise when v(up)=v(half) rise=1 from=$from to=$to
  meas tran upfall when v(up)=v(half) fall=1 from=$from to=$to
  meas tran dnrise when v(dn)=v(half) rise=1 from=$from to=$to
  meas tran dnfall when v(dn)=v(half) fall=1 from=$from to=$to
  let upwidth = (upfall - uprise)*1e12
  let dnwidth = (dnfall - dnrise)*1e12
  if $slot = 5
    let lead = dnwidth - upwidth
    let trail = upwidth
  else
    let lead = upwidth - dnwidth
    let trail = dnwidth
  end
  meas tran lostpair max v(ref_lost) from=$from to=$to
  let legit_ok = 0
  if lead > 240 and lead < 360 and trail > 100 and lostpair < v(half)[0]
    let legit_ok = 1
  end
  echo "pfd_bound: pair at" $slot "ns, lead" $&lead "ps, trailing pulse" $&trail "ps"
  echo "reset_ps =" $&trail
  echo "legit_ok =" $&legit_ok
end

* Measure every lone pulse against the bound
* window_ps runs from the latch that set to the expiry, so a second edge later than that by
* less than the window still lands before the bound and is no missed reference.
foreach slot 15 20 30 35 45
  let from = $slot*1e-9 - 0.5e-9
  let to = $slot*1e-9 + 3e-9
  set from = $&from
  set to = $&to
  let rise = -1
  let fall = -2
  let set = 1
  let expiry = 0
  if $slot = 15 or $slot = 30
    meas tran rise when v(up)=v(half) rise=1 from=$from to=$to
    meas tran fall when v(up)=v(half) fall=1 from=$from to=$to
    meas tran other max v(dn) from=$from to=$to
    meas tran set when v(xpfd.r4)=v(half) fall=1 from=$from to=$to
  else
    meas tran rise when v(dn)=v(half) rise=1 from=$from to=$to
    meas tran fall when v(dn)=v(half) fall=1 from=$from to=$to
    meas tran other max v(up) from=$from to=$to
    meas tran set when v(xpfd.f4)=v(half) fall=1 from=$from to=$to
  end
  meas tran expiry when v(xpfd.expire)=v(half) rise=1 from=$from to=$to
  let width = (fall - rise)*1e12
  if other > v(half)[0]
    let width = -1
  end
  let window = (expiry - set)*1e12
  echo "pfd_bound: lone pulse at" $slot "ns, width" $&width "ps, latch set to expiry" $&window "ps"
  echo "bound_ps =" $&width
  echo "window_ps =" $&window
end

* Charge of the lone DN pulses into vctrl, as a move on the 5 pF loop capacitor
foreach slot 20 35
  let from = $slot*1e-9 - 0.5e-9
  let to = $slot*1e-9 + 2.5e-9
  let base_from = $slot*1e-9 - 2.5e-9
  set from = $&from
  set to = $&to
  set base_from = $&base_from
  meas tran q integ i(vhold) from=$from to=$to
  meas tran qbase integ i(vhold) from=$base_from to=$from
  let charge = q - qbase*(to - from)/(from - base_from)
  let move_mv = abs(charge)/5e-12*1e3
  let charge_fc = charge*1e15
  echo "pfd_bound: lone DN at" $slot "ns, charge" $&charge_fc "fC"
  echo "pulse_move_mv =" $&move_mv
end

* Check the missed-reference flag
* Set with the reference stuck low and stuck high, each after a compared pair has armed it,
* cleared by the divider reset, and held clear while the reset is low.
let half = v(half)[0]
meas tran lost_low find v(ref_lost) at=23n
meas tran lost_high find v(ref_lost) at=38n
meas tran before find v(ref_lost) at=19.5n
meas tran clear1 find v(ref_lost) at=26.5n
meas tran clear2 find v(ref_lost) at=41.5n
meas tran held1 max v(ref_lost) from=43.5n to=47n
meas tran held2 find v(ref_lost) at=48.5n
meas tran ok_low find v(ref_ok) at=23n
meas tran ok_high find v(ref_ok) at=38n
let set_low = 0
let set_high = 0
if lost_low > half and before < half and ok_low < half
  let set_low = 1
end
if lost_high > half and clear1 < half and ok_high < half
  let set_high = 1
end
let clear_a = 0
let clear_b = 0
let clear_c = 0
if clear1 < half
  let clear_a = 1
end
if clear2 < half
  let clear_b = 1
end
if held1 < half and held2 < half
  let clear_c = 1
end
echo "pfd_bound: ref_lost at 19.5, 23, 26.5, 38, 41.5, 48.5 ns" $&before $&lost_low $&clear1 $&lost_high $&clear2 $&held2
echo "flag_set_ok =" $&set_low
echo "flag_set_ok =" $&set_high
echo "flag_clear_ok =" $&clear_a
echo "flag_clear_ok =" $&clear_b
echo "flag_clear_ok =" $&clear_c

* Check the arm from the second pair after a release
* The flag must stay clear through the first pair after each release and follow miss from the
* second pair on. A miss shows that the bound ended the pair's DN pulse. The 1200 ps pair is
* beyond the bound at every corner, so a run where it shows none has not tested the arm and fails.
compose early values 450 700 1200
let k = 0
while k < 3
  let err = early[k]
  let first = 50e-9 + 10e-9*k
  let lost_from = first - 1.5e-9
  let lost_to = first + 7.2e-9
  let miss_from = first - err*1e-12
  let miss_to = first + 1.5e-9
  set lost_from = $&lost_from
  set lost_to = $&lost_to
  set miss_from = $&miss_from
  set miss_to = $&miss_to
  let lostmax = 2*half
  let misspk = 0
  meas tran lostmax max v(ref_lost) from=$lost_from to=$lost_to
  meas tran misspk max v(miss) from=$miss_from to=$miss_to
  let missed = 0
  if misspk > half
    let missed = 1
  end
  let first_ok = 0
  if lostmax < half
    let first_ok = 1
  end
  if err > 1000 and missed < 1
    let first_ok = 0
  end

  * Net charge of the lone first pair, as a move of vctrl on 5 pF, positive up
  let q_from = first - err*1e-12 - 0.2e-9
  let q_to = first + 2.5e-9
  let base_from = q_from - 1e-9
  set q_from = $&q_from
  set q_to = $&q_to
  set base_from = $&base_from
  let pair_q = 1
  let pair_qbase = 0
  meas tran pair_q integ i(vhold) from=$q_from to=$q_to
  meas tran pair_qbase integ i(vhold) from=$base_from to=$q_from
  let charge = pair_q - pair_qbase*(q_to - q_from)/(q_from - base_from)
  let move = charge/5e-12*1e3
  echo "pfd_bound: first pair after a release," $&err "ps early, miss" $&missed ", ref_lost peak" $&lostmax "V, move" $&move "mV"
  echo "first_pair_ok =" $&first_ok
  if k = 0
    echo "first_pair_450_mv =" $&move
  end
  if k = 1
    echo "first_pair_700_mv =" $&move
  end
  if k = 2
    echo "first_pair_1200_mv =" $&move
  end

  * The same error as the second pair after a clean first pair
  let second = first + 35e-9
  let before_to = second - err*1e-12 - 0.1e-9
  let after_at = second + 2.2e-9
  let miss_from = second - err*1e-12
  let miss_to = second + 1.5e-9
  let before_from = first + 28.5e-9
  set before_from = $&before_from
  set before_to = $&before_to
  set after_at = $&after_at
  set miss_from = $&miss_from
  set miss_to = $&miss_to
  let lostpre = 2*half
  let lostpost = 0
  let misspk = 0
  meas tran lostpre max v(ref_lost) from=$before_from to=$before_to
  meas tran lostpost find v(ref_lost) at=$after_at
  meas tran misspk max v(miss) from=$miss_from to=$miss_to
  let missed = 0
  if misspk > half
    let missed = 1
  end
  let flagged = 0
  if lostpost > half
    let flagged = 1
  end
  let second_ok = 0
  if lostpre < half and flagged = missed
    let second_ok = 1
  end
  if err > 1000 and missed < 1
    let second_ok = 0
  end
  echo "pfd_bound: second pair after a release," $&err "ps early, miss" $&missed ", ref_lost" $&lostpre "V before and" $&lostpost "V after"
  echo "second_pair_ok =" $&second_ok
  let k = k + 1
end
.endc

.end
