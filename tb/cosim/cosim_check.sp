* Thalm logic loaded into ngspice through d_cosim

* reference 50 MHz and power-on reset
vref ref_a 0 pulse(0 1.8 0 100p 100p 9.9n 20n)
vpor por_a 0 pwl(0 0 50n 0 50.1n 1.8)
vlow low_a 0 0

* logic inputs and outputs
abridge_in [ref_a por_a low_a low_a low_a low_a] [ref_d por_d div3_d early_d window_d lost_d] to_digital
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p

alogic [ref_d por_d div3_d early_d window_d lost_d]
+ [b3 b2 b1 b0 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 bias_d ring_d inj_d rstn_d cmp_d pump_d hold_d preset_d locked_d]
+ null thalm
.model thalm d_cosim simulation="ivlng" sim_args=["build/logic/cosim.vvp" "+band=10" "+code=16" "+trim=0"] delay=1p

abridge_out [bias_d ring_d preset_d b3 b2 b1 b0] [bias_en ring_en preset_en band3 band2 band1 band0] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=50p t_fall=50p
cbias bias_en 0 0.2p
cring ring_en 0 0.2p
cpreset preset_en 0 0.2p
cband3 band3 0 0.2p
cband2 band2 0 0.2p
cband1 band1 0 0.2p
cband0 band0 0 0.2p

.control
set num_threads=1
tran 1n 400n
meas tran bias_rise_ns when v(bias_en)=0.9 rise=1
meas tran ring_rise_ns when v(ring_en)=0.9 rise=1
meas tran preset_rise_ns when v(preset_en)=0.9 rise=1
meas tran band3_v find v(band3) at=390n
meas tran band2_v find v(band2) at=390n
meas tran band1_v find v(band1) at=390n
meas tran band0_v find v(band0) at=390n
let band_code = 8 * (band3_v gt 0.9) + 4 * (band2_v gt 0.9) + 2 * (band1_v gt 0.9) + (band0_v gt 0.9)
let bias_ns = bias_rise_ns * 1e9
let ring_ns = ring_rise_ns * 1e9
echo "bias_en_rise_ns = $&bias_ns"
let preset_ns = preset_rise_ns * 1e9
echo "ring_en_rise_ns = $&ring_ns"
echo "preset_en_rise_ns = $&preset_ns"
echo "band = $&band_code"
.endc
.end
