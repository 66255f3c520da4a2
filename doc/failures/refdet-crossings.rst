Reference-loss timer leaves its window at the crossings
=======================================================

The timer charges its capacitor with one unit mirror of ibias, so its delay follows the
bias current. At the signoff corners the resistor, capacitor and temperature shifts partly
cancel, and the delay from the last ref edge to ref_lost is 50 ns at tt, 55 ns at ss and 45 ns
at ff. At the crossings they add: 28.5 ns at ss, 1.71 V, 125 C with low resistor and capacitor
models, and 84 ns at ff, 1.89 V, -40 C with high models. At both, ref_lost stays low with a
steady 50 MHz reference and rises when ref stops, but outside the window of 2 to 3 reference
periods. A timer set by a kit resistor and capacitor alone would move the other way at the
signoff corners, so the crossings are listed rather than mended.

The runs were a refdet deck with the bias block, a 50 MHz reference that stops low and then
high, and ngspice at each crossing.
