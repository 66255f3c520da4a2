Lost reference with the loop held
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
* The detector and the PFD get separate copies of ref so that both PFD inputs carry equal loads.
* ref stops low after its rising edge at 1.005 us and high after its rising edge at 4.005 us
vclock clock 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
vrun run 0 pwl(0 {vdd} 1.02u {vdd} 1.0201u 0 3.02u 0 3.0201u {vdd})
vforce force 0 pwl(0 0 4.01u 0 4.0101u {vdd} 6.01u {vdd} 6.0101u 0)
xgateref clock run force 0 0 vdd vdd refraw sky130_fd_sc_hd__a21o_1
xgatefb clock vdd 0 0 0 vdd vdd fbraw sky130_fd_sc_hd__a21o_1
xdriveref refraw 0 0 vdd vdd ref sky130_fd_sc_hd__buf_1
xdrivepfd refraw 0 0 vdd vdd refpfd sky130_fd_sc_hd__buf_1
xdrivefb fbraw 0 0 vdd vdd fb sky130_fd_sc_hd__buf_1

* register outputs
xbon vdd 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
xboff 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_2
xbcode vdd 0 0 vdd vdd codehigh sky130_fd_sc_hd__buf_2

* preset sets vctrl before each stop
vpreset presetraw 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0 3.2u 0 3.2001u {vdd} 3.8u {vdd} 3.8001u 0)
xbpreset presetraw 0 0 vdd vdd preset_en sky130_fd_sc_hd__buf_2

* asynchronous output gates of the logic
xgatehold ref_lost off 0 0 vdd vdd hold_n sky130_fd_sc_hd__nor2_1
xgatepump ref_lost off 0 0 vdd vdd pump_en sky130_fd_sc_hd__nor2_1

* loop from detector to capacitor
xbias vdd 0 on ibias vbias bias
xpfd vdd 0 refpfd fb up dn upb dnb pfd
xpump vdd 0 up dn upb dnb pump_en off off off off off ibias pumpout vctrl vguard pump
xhold vdd 0 pumpout vctrl hold_n vguard hold
xcap vctrl 0 cloop
xpreset vdd 0 off codehigh codehigh codehigh codehigh preset_en vctrl preset
xrefdet vdd 0 ref ibias ref_lost refdet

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
echo "refdet_delay_ns = $&delay_low"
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
echo "refdet_delay_ns = $&delay_high"
echo "vctrl_drift_mv = $&drift_high"

* release after each restart
meas tran clear_low when v(ref_lost)=v(half) fall=1 from=3.0u to=3.2u
meas tran clear_high when v(ref_lost)=v(half) fall=1 from=6.0u to=6.2u
.endc

.end
