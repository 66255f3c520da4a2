* Reference buffer, behavioural
.subckt refbuf vdd vss in vctrl vbias out
bdrive drive vss v = v(vdd) * 0.5 * (1 + tanh(25 * (v(in) - 0.9)))
rout drive out 10k
cout out vss 10f
.ends refbuf
