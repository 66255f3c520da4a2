Preset DAC taps, settling and hold leakage
.include ../circuit/preset.spice
.include ../circuit/cloop.spice

vvdd vdd 0 {vdd}

* register outputs
* code steps 0, 31, 0, 15 at 2, 5 and 8 us
vc0 c0 0 pwl(0 0 2u 0 2.0001u {vdd} 5u {vdd} 5.0001u 0 8u 0 8.0001u {vdd})
vc1 c1 0 pwl(0 0 2u 0 2.0001u {vdd} 5u {vdd} 5.0001u 0 8u 0 8.0001u {vdd})
vc2 c2 0 pwl(0 0 2u 0 2.0001u {vdd} 5u {vdd} 5.0001u 0 8u 0 8.0001u {vdd})
vc3 c3 0 pwl(0 0 2u 0 2.0001u {vdd} 5u {vdd} 5.0001u 0 8u 0 8.0001u {vdd})
vc4 c4 0 pwl(0 0 2u 0 2.0001u {vdd} 5u {vdd} 5.0001u 0 8u 0)
xb0 c0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xb1 c1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xb2 c2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xb3 c3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xb4 c4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
xben vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* dac into the loop capacitor
xdac vdd 0 code4 code3 code2 code1 code0 en vctrl preset
xcap vctrl 0 cloop

* disabled copies held at the far ends of the window
xbl 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
xbh vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xleakhigh vdd 0 low low low low low low forcehigh preset
xleaklow vdd 0 high high high high high low forcelow preset
vforcehigh forcehigh 0 1.2
vforcelow forcelow 0 0.5

.control
tran 1n 10u

* taps
meas tran v_code0 find v(vctrl) at=1.95u
meas tran v_code31 find v(vctrl) at=4.95u
meas tran v_code0_again find v(vctrl) at=7.95u
meas tran v_code15 find v(vctrl) at=9.95u
let tap_mv = 1000 * (v_code31 - v_code0) / 31
echo "tap_mv = $&tap_mv"

* settling one microsecond after each step
meas tran v_rise find v(vctrl) at=3u
meas tran v_fall find v(vctrl) at=6u
meas tran v_middle find v(vctrl) at=9u
let error_rise_mv = 1000 * abs(v_rise - v_code31)
let error_fall_mv = 1000 * abs(v_fall - v_code0_again)
let error_middle_mv = 1000 * abs(v_middle - v_code15)
echo "settle_error_mv = $&error_rise_mv"
echo "settle_error_mv = $&error_fall_mv"
echo "settle_error_mv = $&error_middle_mv"
let settle_ok = 0
if error_rise_mv < 11
  if error_fall_mv < 11
    if error_middle_mv < 11
      let settle_ok = 1
    end
  end
end
echo "settle_ok = $&settle_ok"

* hold leakage
meas tran i_high avg i(vforcehigh) from=9u to=10u
meas tran i_low avg i(vforcelow) from=9u to=10u
let leak_pa = 1e12 * abs(i_high)
if abs(i_low) > abs(i_high)
  let leak_pa = 1e12 * abs(i_low)
end
echo "leak_pa = $&leak_pa"
.endc

.end
