* Three-input AND, behavioural
.subckt gate vdd vss a b c y
bdrive drive vss v = v(vdd) * 0.125 * (1 + tanh(25 * (v(a) - 0.9))) * (1 + tanh(25 * (v(b) - 0.9))) * (1 + tanh(25 * (v(c) - 0.9)))
rout drive y 5k
cout y vss 10f
.ends gate
