* Divider, behavioural
.subckt divider vdd vss clk n4 rst_n inj_en div3 fb sel
* n4 is a port as on the transistor divider, but this model times sel from clk alone.
ain [clk rst_n inj_en] [dclk drst dinj] tobit
ainv dclk dclkb inverter

* Reset at once, release on the next rising clk edge as the transistor divider does
* A release in the low half of ref_in would otherwise count the falling clk edge that the
* same reference edge makes, a period before the injection.
ahold drst hold inverter
arelease drst dclk NULL hold released NULL flop
arst released rst inverter

* Count falling clk edges, one-hot
* Reset leaves the state just after the rising edge that precedes an injection.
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

* Open sel a fitted delay after the falling edge that starts the last cycle, close it after the
* injection edge. The transistor divider raises sel from n4's fall in that cycle, which comes after
* this edge and before the cycle's own rising edge, so the delay is taken from the falling edge.
alaunch q10 dclkb rst NULL open NULL launcher
aclose open dclkb NULL rst shut NULL closer
ashutb shut shutb inverter
awin [open shutb] win and2
asel [win dinj] sel_d and2

* Merge both edges into div3, four counts into fb
aor3 [q0 q3 q6 q9] d3a or4
ahalf d3a dclk NULL rst d3b NULL halfer
aor2 [d3a d3b] d3 or4
aor6 [q0 q1 q2 q3 q4 q5] dfb or4
aout [sel_d d3 dfb] [sel div3 fb] toanalog

* Delays from the deck's fit parameters
* Each path adds 1 ps at the input bridge, 1 ps in each gate and half the output edge (20 ps),
* sel's paths start through the clk inverter, and div3 rises through two OR gates from a falling edge but falls through one from a rising edge.
.model tobit adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2} rise_delay = 1e-12 fall_delay = 1e-12)
.model toanalog dac_bridge(out_low = 0 out_high = {vdd} t_rise = 40e-12 t_fall = 40e-12)
.model flop d_dff(clk_delay = 30e-12 set_delay = 30e-12 reset_delay = 30e-12 rise_delay = 1e-12 fall_delay = 1e-12)
.model launcher d_dff(clk_delay = {max(divider_sel_rise_s - 24e-12, 1e-12)} set_delay = 30e-12 reset_delay = 30e-12 rise_delay = 1e-12 fall_delay = 1e-12)
.model closer d_dff(clk_delay = {max(divider_sel_fall_s - 25e-12, 1e-12)} set_delay = 30e-12 reset_delay = 30e-12 rise_delay = 1e-12 fall_delay = 1e-12)
.model halfer d_dff(clk_delay = {max(divider_div3_s - 21e-12 - max((divider_div3_s - 52e-12) / 2, 1e-12), 1e-12)} set_delay = 30e-12 reset_delay = 30e-12 rise_delay = 1e-12 fall_delay = 1e-12)
.model inverter d_inverter(rise_delay = 1e-12 fall_delay = 1e-12)
.model and2 d_and(rise_delay = 1e-12 fall_delay = 1e-12)
.model or4 d_or(rise_delay = {max((divider_div3_s - 52e-12) / 2, 1e-12)} fall_delay = {max((divider_div3_s - 52e-12) / 2, 1e-12)})
.ends divider
