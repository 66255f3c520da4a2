* Divider, behavioural
.subckt divider vdd vss clk rst_n inj_en div3 fb sel
ain [clk rst_n inj_en] [dclk drst dinj] tobit
ainv dclk dclkb inverter
arst drst rst inverter
* one-hot count of falling clk edges; reset leaves the state after R12
aq0 q11 dclkb NULL rst q0 NULL flop
aq1 q0 dclkb NULL rst q1 NULL flop
aq2 q1 dclkb NULL rst q2 NULL flop
aq3 q2 dclkb NULL rst q3 NULL flop
aq4 q3 dclkb NULL rst q4 NULL flop
aq5 q4 dclkb NULL rst q5 NULL flop
aq6 q5 dclkb NULL rst q6 NULL flop
aq7 q6 dclkb NULL rst q7 NULL flop
aq8 q7 dclkb NULL rst q8 NULL flop
aq9 q8 dclkb NULL rst q9 NULL flop
aq10 q9 dclkb NULL rst q10 NULL flop
aq11 q10 dclkb rst NULL q11 NULL flop
* sel window
alaunch q11 dclk rst NULL open NULL flop
aclose open dclkb NULL rst shut NULL closer
ashutb shut shutb inverter
awin [open shutb] win and2
asel [win dinj] sel_d and2
* outputs
aor3 [q0 q3 q6 q9] d3a or6
ahalf d3a dclk NULL rst d3b NULL flop
aor2 [d3a d3b] d3 or6
aor6 [q0 q1 q2 q3 q4 q5] dfb or6
aout [sel_d d3 dfb] [sel div3 fb] toanalog
.model tobit adc_bridge(in_low = 0.9 in_high = 0.9 rise_delay = 1p fall_delay = 1p)
.model toanalog dac_bridge(out_low = 0 out_high = 1.8 t_rise = 40p t_fall = 40p)
.model flop d_dff(clk_delay = 60p set_delay = 30p reset_delay = 30p rise_delay = 1p fall_delay = 1p)
.model closer d_dff(clk_delay = 250p set_delay = 30p reset_delay = 30p rise_delay = 1p fall_delay = 1p)
.model inverter d_inverter(rise_delay = 10p fall_delay = 10p)
.model and2 d_and(rise_delay = 30p fall_delay = 30p)
.model or6 d_or(rise_delay = 30p fall_delay = 30p)
.ends divider
