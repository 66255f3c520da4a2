Loop capacitor droop in standby

.include ../circuit/bias.spice
.include ../circuit/pump.spice
.include ../circuit/hold.spice
.include ../circuit/preset.spice
.include ../circuit/cloop.spice

* Power the deck
vsup vdd 0 {vdd}

* Hold the standby state through register stand-ins
* Bias on, pump disabled, hold switch open, preset off, as the logic's STANDBY leaves them
vhigh high 0 {vdd}
xben high 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbpump 0 0 0 vdd vdd pump_en sky130_fd_sc_hd__buf_2
xbhold 0 0 0 vdd vdd hold_n sky130_fd_sc_hd__buf_2
xbpreset 0 0 0 vdd vdd preset_en sky130_fd_sc_hd__buf_2
xbup 0 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
xbdn 0 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2
xbupb high 0 0 vdd vdd upb sky130_fd_sc_hd__buf_2
xbdnb high 0 0 vdd vdd dnb sky130_fd_sc_hd__buf_2

* Set trim code 0 and preset code 16
xbt4 0 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbt3 0 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbt2 0 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbt1 0 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbt0 0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbc4 high 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
xbc3 0 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xbc2 0 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xbc1 0 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbc0 0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2

* Everything that hangs on the held node
xbias vdd 0 bias_en ibias vbias bias
xpump vdd 0 up dn upb dnb pump_en hold_n trim4 trim3 trim2 trim1 trim0 ibias vpump vctrl vguard pump
xhold vdd 0 vpump vctrl hold_n vguard hold
xpreset vdd 0 code4 code3 code2 code1 code0 preset_en vctrl preset
xcloop vctrl 0 cloop

* Force the held node across the control window
.param vc=0.85
vforce vctrl 0 dc {vc}

* Second loop capacitor for its value
xcsize csize 0 cloop
vcsize csize 0 dc 0.85 ac 1

.nodeset v(xpump.dump)={vc} v(xpump.cz)={vc} v(vguard)={vc} v(xpump.ob)=0.75 v(xpump.oa)=0.75

.control
set num_threads=1

* loop capacitor from its current at 1 MHz
ac lin 1 1meg 1meg
let cloop_f = -imag(i(vcsize)) / (2 * pi * 1e6)
let cloop_pf = cloop_f * 1e12
echo "cloop_pf = $&cloop_pf"
echo "cloop_f $&cloop_f" > hold_leak.txt

* leakage off the held node over 0.5 to 1.2 V, positive when it lowers vctrl
* Each point is its own operating point from node sets at that point, since a sweep that
* carries one point's solution to the next landed on a solution with the guard at -11.8 V at ff.
foreach volts 0.5 0.6 0.7 0.8 0.85 0.9 1.0 1.1 1.2
  alterparam vc = $volts
  reset
  op
  let here = -i(vforce)
  let guard = v(vguard)
  echo "leak_a $volts $&here $&guard" >> hold_leak.txt
end
.endc

.end
