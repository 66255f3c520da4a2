* Reference detector, behavioural
.subckt refdet vdd vss ref refg fbg ibias miss rst_n ref_lost ref_ok
rl ref_lost vss 100k
bok ref_ok vss v = v(vdd)
.ends refdet
