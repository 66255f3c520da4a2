* Output buffer, behavioural
.subckt buffer vdd vss in out
bdrive drive vss v = v(vdd) * 0.5 * (1 + tanh(25 * (v(in) - 0.9)))
rout drive out 200
cout out vss 200f
.ends buffer
