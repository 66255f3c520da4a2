Ring frequency drifts for tens of nanoseconds after enable
==========================================================

While the ring is stopped its starving devices carry no current, and pbias sits at the
value its diode sets. Once the ring runs, pbias settles about 0.11 V lower and nbias about
17 mV higher, with a time constant of some 5 to 7 ns, so the frequency climbs for roughly
25 ns after en rises. On the schematic at tt, band 12 and vctrl 0.85 V, six cycles measured
from 5 ns after enable gave 630 MHz against 727 MHz from 34 ns on, and band 15 at 1.2 V gave
922 MHz against 1065 MHz. The ring testbench first measured from 6 ns, so its tuning table
read 10 to 13 % low. Adding up to 3 pF of decoupling on pbias and nbias did not move the
settled values and only slowed the approach.

The testbench now measures every frequency from 30 ns after the operating point, when the
bias is within a few tenths of a percent of its final value. The transmission gate that
feeds the mux starving gates was also widened (pfet w=4, nfet w=2) so that it settles within
1 ns and does not add its own slow step. The drift is a property of the circuit, so a wake
from standby starts about 13 % slow for the first reference period, which the relock model
must carry.

The failing runs were the ring testbench at tt and ss on the schematic with the 6 ns start,
checked against a transient that measured the same bands from 35 ns.
