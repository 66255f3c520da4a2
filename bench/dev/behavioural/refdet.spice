* Reference detector, behavioural
.subckt refdet vdd vss ref ibias ref_lost
rl ref_lost vss 100k
.ends refdet
