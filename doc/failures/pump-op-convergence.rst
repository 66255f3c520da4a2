Operating point lost in the dump buffer's resistor
==================================================

In most mismatch samples of the detector and pump bench at tt, ngspice's dynamic gmin
stepping drove the body model of the kit resistor in series with the buffer's Miller
capacitor (``xrz``) out of range (``out of range for ^`` in ``xpump.xrz.x0.brbody``). The
run then goes on, but the error voids it, and 8 of 10 samples gave no figure.

A ``.nodeset`` near the working state was added to both pump benches, which cleared the
error in sample 3 at tt but not in the pump range bench. The same model also stopped the
first whole-loop run on transistors at tt with "timestep too small" about 30 ns in, while
the buffer slewed at start-up.

The zero resistor is now a transmission gate (nfet w=0.7 l=1 with its gate at vdd, pfet
w=3 l=1 with its gate at vss), about 13 kOhm at mid-window, which has no such body model.
The pump range bench then ran clean at tt (``signoff sim signoff/thalm.toml pump_range
--corner tt``: dump within 3.2 mV and guard within 1.2 mV of vctrl).

Shown by the detector and pump bench at tt with 10 mismatch samples, by the pump range
bench at tt, and by ``python3 bench/loop.py dev --transistor all`` at tt.
