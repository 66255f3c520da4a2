* Arbiter, behavioural
.subckt arbiter vdd vss ref fb early
aref [ref fb] [dref dfb] tobit
alatch dfb dref NULL NULL dearly NULL flop
aout [dearly] [early] toanalog
.model tobit adc_bridge(in_low = 0.9 in_high = 0.9 rise_delay = 1p fall_delay = 1p)
.model toanalog dac_bridge(out_low = 0 out_high = 1.8 t_rise = 30p t_fall = 30p)
.model flop d_dff(clk_delay = 200p rise_delay = 1p fall_delay = 1p)
.ends arbiter
