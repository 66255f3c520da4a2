Dump buffer rang after the dump capacitor grew
==============================================

The dump capacitor was raised from 0.8 pF to 1.8 pF (and later 2.6 pF) to keep the steering spikes on the
dump node under 10 mV. That moved the buffer's output pole below its unity-gain
frequency, and a 50 mV step on vsense overshot by 30 to 35 mV at every corner (phase
margin near 20 degrees).

The Miller capacitor (0.8 pF) now has about 10 kOhm in series, which puts its zero on the
dump pole. With the larger input pairs and folded loads that the offset needed, the
overshoot on the same step is under 2.7 mV and the undershoot after the return step under
7.5 mV with 2.6 pF (ff at 0.5 V, tt at 1.2 V, ss at 0.5 V).

Shown by a transient of bias and pump with the switches idle and a 50 mV step on vsense.
