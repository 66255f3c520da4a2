Operating point lost in the dump buffer's resistor
==================================================

In most mismatch samples of the detector and pump bench at tt, ngspice's dynamic gmin
stepping drove the body model of the kit resistor in series with the buffer's Miller
capacitor (``xrz``) out of range (``out of range for ^`` in ``xpump.xrz.x0.brbody``). The
run then goes on, but the error voids it, and 8 of 10 samples gave no figure.

A ``.nodeset`` near the working state was added to both pump benches, which cleared the
error in sample 3 at tt. It still appears in the pump range bench at tt, so this stays
open. A likely fix is to make the zero resistor a triode MOS device, which has no such
body model, and then to recheck the buffer step response.

Shown by the detector and pump bench at tt with 10 mismatch samples, and by the pump
range bench at tt.
