vctrl kick from the ring and preset enables
.include ../circuit/thalm.spice
.include ../circuit/bias.spice
.include ../circuit/refbuf.spice
.include ../circuit/starve.spice
.include ../circuit/refdet.spice
.include ../circuit/ring.spice
.include ../circuit/tapbuf.spice
.include ../circuit/divider.spice
.include ../circuit/buffer.spice
.include ../circuit/cmpsync.spice
.include ../circuit/gate.spice
.include ../circuit/pfd.spice
.include ../circuit/arbiter.spice
.include ../circuit/lockwin.spice
.include ../circuit/pump.spice
.include ../circuit/hold.spice
.include ../circuit/preset.spice
.include ../circuit/cloop.spice

* vctrl starts on the tap of code 18, as after a calibration, held on the loop capacitor
.param tap={(0.5 + 18 * 0.7 / 31) * vdd / 1.8}

vsup vdd 0 {vdd}
vrefin ref_in 0 0

* Register outputs: band 10, code 18, trim 0, bias on, hold open, pump and detector off
xb3 vdd 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2
xb2 0 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
xb1 vdd 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xb0 0 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xc4 vdd 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
xc3 0 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xc2 0 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xc1 vdd 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xc0 0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xt4 0 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xt3 0 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xt2 0 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xt1 0 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xt0 0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbias vdd 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xinj 0 0 0 vdd vdd inj_en sky130_fd_sc_hd__buf_2
xrst 0 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
xcmp 0 0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2
xpump 0 0 0 vdd vdd pump_en sky130_fd_sc_hd__buf_2
xhold 0 0 0 vdd vdd hold_n sky130_fd_sc_hd__buf_2

* Raise ring_en at 20 ns, as at a wake, and preset_en at 100 ns, as at a calibration
vring ring_raw 0 pwl(0 0 20n 0 20.1n {vdd})
xring ring_raw 0 0 vdd vdd ring_en sky130_fd_sc_hd__buf_2
vpre preset_raw 0 pwl(0 0 100n 0 100.1n {vdd})
xpre preset_raw 0 0 vdd vdd preset_en sky130_fd_sc_hd__buf_2

xdut vdd 0 ref_in clk600 clk200 band3 band2 band1 band0 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0
+ bias_en ring_en inj_en rst_n cmp_en pump_en hold_n preset_en early in_window ref_lost vctrl thalm
cl600 clk600 0 0.2p
cl200 clk200 0 0.2p
.ic v(vctrl)={tap}

.control
tran 10p 200n 0 40p

* Take the largest move of vctrl after each enable, against vctrl just before it
meas tran before_ring find v(vctrl) at=19n
meas tran high_ring max v(vctrl) from=19n to=95n
meas tran low_ring min v(vctrl) from=19n to=95n
meas tran before_preset find v(vctrl) at=99n
meas tran high_preset max v(vctrl) from=99n to=200n
meas tran low_preset min v(vctrl) from=99n to=200n
let ring_kick = 1e3 * max(abs(high_ring - before_ring), abs(before_ring - low_ring))
let preset_kick = 1e3 * max(abs(high_preset - before_preset), abs(before_preset - low_preset))
echo "ring_en_kick_mv = $&ring_kick"
echo "preset_en_kick_mv = $&preset_kick"
.endc

.end
