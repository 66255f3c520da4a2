* Bias, behavioural
.subckt bias vdd vss en ibias vbias
bn vbias vss v = v(en) > 0.9 ? 0.75 : 0
bp ibias vss v = v(en) > 0.9 ? v(vdd) - 0.8 : v(vdd)
.ends bias
