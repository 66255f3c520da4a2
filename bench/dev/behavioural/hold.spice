* Hold switch, behavioural
.subckt hold vdd vss a b hold_n vguard
bsw a b i = v(hold_n) > 0.9 ? (v(a) - v(b)) / 100 : (v(a) - v(b)) * 1e-12
.ends hold
