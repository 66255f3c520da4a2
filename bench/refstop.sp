Lost reference with the loop held
.include ../circuit/gate.spice
.include ../circuit/pfd.spice
.include ../circuit/pump.spice
.include ../circuit/hold.spice
.include ../circuit/cloop.spice
.include ../circuit/refdet.spice
.include ../circuit/bias.spice
.include ../circuit/preset.spice

vvdd vdd 0 {vdd}
vhalf half 0 {vdd/2}

* reference and feedback at 50 MHz
* ref stops low after its rising edge at 1.005 us and high after its rising edge at 4.005 us.
* fb stands for n4 and passes fbgate only while injection is on, as sel does.
vclock clock 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
vrun run 0 pwl(0 {vdd} 1.02u {vdd} 1.0201u 0 3.02u 0 3.0201u {vdd})
vforce force 0 pwl(0 0 4.01u 0 4.0101u {vdd} 6.01u {vdd} 6.0101u 0)
xgateref clock run force 0 0 vdd vdd refraw sky130_fd_sc_hd__a21o_1
xgatefb clock vdd 0 0 0 vdd vdd fbraw sky130_fd_sc_hd__a21o_1
xdriveref refraw 0 0 vdd vdd ref sky130_fd_sc_hd__buf_1
xdrivefb fbraw 0 0 vdd vdd n4 sky130_fd_sc_hd__buf_1

* register outputs
* The divider reset is low at the start and pulses low once the reference is back, as the
* restart does. The calibration preset sets vctrl once at the start and is not applied again.
xbon vdd 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
xboff 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_2
xbcode vdd 0 0 vdd vdd codehigh sky130_fd_sc_hd__buf_2
vpreset presetraw 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0)
xbpreset presetraw 0 0 vdd vdd preset_en sky130_fd_sc_hd__buf_2
vrst rstraw 0 pwl(0 0 0.4u 0 0.4001u {vdd} 3.1u {vdd} 3.1001u 0 3.15u 0 3.1501u {vdd} 6.1u {vdd} 6.1001u 0 6.15u 0 6.1501u {vdd})
xbrst rstraw 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* lost-reference gating as wired in the top level
xgpump vdd 0 on ref_ok vdd pump_on gate
xghold vdd 0 on ref_ok vdd hold_on gate
xginj vdd 0 on ref_ok vdd sel gate

* loop from detector to capacitor
xbias vdd 0 on ibias vbias bias
xrefgate vdd 0 ref on vdd refg gate
xfbgate vdd 0 n4 sel on fbg gate
xpfd vdd 0 refg fbg ibias up dn upb dnb miss pfd
xpump vdd 0 up dn upb dnb pump_on hold_on off off off off off ibias pumpout vctrl vguard pump
xhold vdd 0 pumpout vctrl hold_on vguard hold
xcap vctrl 0 cloop
xpreset vdd 0 off codehigh codehigh codehigh codehigh preset_en vctrl preset
xrefdet vdd 0 ref refg fbg ibias miss rst_n ref_lost ref_ok refdet
xlarb1 refg 0 0 vdd vdd nc_arb1 sky130_fd_sc_hd__inv_1
xlarb2 fbg 0 0 vdd vdd nc_arb2 sky130_fd_sc_hd__inv_1

.control
tran 50p 6.5u

* preset the crossings so that a missing edge or a failed run reads as a failure
let last_low = 0
let lost_low = 1
let last_high = 0
let lost_high = 1

* stop with ref stuck low
meas tran last_low when v(ref)=v(half) rise=last from=0.9u to=1.1u
meas tran lost_low when v(ref_lost)=v(half) rise=1 from=1.0u to=3.0u
meas tran start_low find v(vctrl) at=$&last_low
meas tran top_low max v(vctrl) from=$&last_low to=3.02u
meas tran bottom_low min v(vctrl) from=$&last_low to=3.02u
let delay_low = 1e9 * (lost_low - last_low)
let drift_low = 1000 * (top_low - start_low)
if start_low - bottom_low > top_low - start_low
  let drift_low = 1000 * (start_low - bottom_low)
end
if last_low < 0.9e-6
  let delay_low = 1e9
  let drift_low = 1e9
end
echo "ref stuck low"
echo "lost_delay_ns = $&delay_low"
echo "vctrl_drift_mv = $&drift_low"

* stop with ref stuck high
meas tran last_high when v(ref)=v(half) rise=last from=3.9u to=4.1u
meas tran lost_high when v(ref_lost)=v(half) rise=1 from=4.0u to=6.0u
meas tran start_high find v(vctrl) at=$&last_high
meas tran top_high max v(vctrl) from=$&last_high to=6.02u
meas tran bottom_high min v(vctrl) from=$&last_high to=6.02u
let delay_high = 1e9 * (lost_high - last_high)
let drift_high = 1000 * (top_high - start_high)
if start_high - bottom_high > top_high - start_high
  let drift_high = 1000 * (start_high - bottom_high)
end
if last_high < 3.9e-6
  let delay_high = 1e9
  let drift_high = 1e9
end
echo "ref stuck high"
echo "lost_delay_ns = $&delay_high"
echo "vctrl_drift_mv = $&drift_high"

* release after each restart
let clear_low = 0
let clear_high = 0
meas tran clear_low when v(ref_lost)=v(half) fall=1 from=3.02u to=3.3u
meas tran clear_high when v(ref_lost)=v(half) fall=1 from=6.02u to=6.3u
let cleared = 0
if clear_low > 3.02e-6 and clear_high > 6.02e-6
  let cleared = 1
end
echo "lost_cleared = $&cleared"
.endc

.end
