* Lock window, behavioural
.subckt lockwin vdd vss ref fb vbias in_window
rw in_window vdd 100k
.ends lockwin
