Bias start-up held a second state when cold
===========================================

The first start-up device injected current from ibias straight into vbias. That path
bypasses the 4x branch, so the start-up current itself formed a stable state. At -40 C
the sense device could not pull the start-up node low at that state, and the cell stayed
at 0.7 uA (tt) and 0.14 uA (ss) with the start-up node at 1.6 V.

The start-up device now pulls ibias towards vss, which drives both mirrors and leaves
the normal operating point as the only one. The pull-up is two w=0.42 l=8 pfets in series
and the sense device is w=4 l=0.5, so the start-up turns off well below the working
vbias.

Shown by a transient of the bias cell alone at tt and ss, both at -40 C. After the change
the cell starts within 0.1 us of en at every corner and crossing that was run, and within
3.7 us of a 5 us supply ramp with en tied high.
