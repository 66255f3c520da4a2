Preset DAC stalls near the top tap at ss and -40 C
==================================================

With standard pfets in every level of the mux tree, the step from code 0 to code 31 left
168 mV of error after 1 us at ss, 1.71 V and -40 C, although it passed at the three signoff
corners. The top tap at 1.71 V is 1.14 V, where a cold ss pfet_01v8 has almost no overdrive and
the nfet is off, so six such switches in series barely conduct.

The four inner levels now use pfet_01v8_lvt (w=12, l=0.35). The last level, which touches
vctrl, stays standard (nfet w=2, pfet w=4) because an lvt pfet there leaked 78 pA onto the loop
capacitor at ff, 1.71 V and 125 C. The step now leaves 5.5 mV at ss and -40 C, and the hold
leakage is 21 pA at ss and 125 C.

The run that showed it was the preset testbench with ngspice at ss, 1.71 V, -40 C with high
resistor and capacitor models.
