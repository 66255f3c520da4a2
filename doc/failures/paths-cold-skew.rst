Path skew slow and cold comes from the mux, not from refbuf
===========================================================

At ss, 1.71 V and -40 C the paths testbench reads an error of -9.72 ps in band 15 at 0.5 V on the
extracted ring, against the 8 ps of row ``path_skew_cold``. The same case reads -6.10 ps at ss
and 125 C. Of the three parts, the mux difference grows from -4.73 to -8.59 ps as the ring cools.
The gate difference (-3.86 to -4.57 ps) and the stage difference (5.23 to 5.70 ps) move by less
than 1 ps.

refbuf's copy still follows n4. In that case ref rises in 201.3 ps against 198.8 ps at a natural
n4 edge slow and cold, and in 222.6 ps against 217.9 ps at ss, within 2.4 % at both temperatures.

The mux difference comes from the charge on q0rd, the node between the reference path's select
and data nfets, when the reference edge arrives. sel rises just after n0 rises, so q0rd charges
from n0 through the select nfet only for the rest of n0's high phase, starting near 0 V. The
feedback path's q0fd has charged since n0 began to rise. Slow and cold, q0rd stood at 0.83 V at
the reference's mid-point against 1.03 V for q0fd before a natural edge, so the injected fall
had less charge to remove and left the mux about 9 ps sooner. With sel raised half a period earlier
in the same run, the two mux delays agreed within 0.5 ps. At 125 C the gap is nearly the same
(0.85 against 1.04 V) and the mux difference is -4.7 ps, so the cold ring's lower starved
current (210 ps stage delays against 166 ps) makes the same charge cost more time. At ff, 1.71 V
and 125 C the same case reads 7.53 ps the other way (mux part 6.23 ps), because selb and seld
then switch on the injected edge and hold n0 up.

The band 15 case spans -9.72 ps slow and cold to 7.53 ps fast and hot, so a fix must raise the
first by at least 1.7 ps without raising the second. No change to refbuf or the gates did that.
A sharper ref moves the slow and cold figure about 2.6 times as far as the fast and hot one, and
a slower ref makes the slow and cold figure worse. The changes were run as single injections of
that case, with the reference moved onto n4 as in the testbench:

.. list-table::
   :header-rows: 1

   * - Change
     - ss, -40 C (ps)
     - ff, 1.71 V, 125 C (ps)
     - ref rise, both corners (ps)
   * - none
     - -9.74
     - 8.21
     - 201.0, 175.4
   * - refbuf's output node at 5 fF of wiring instead of 15 fF
     - -7.27
     - 9.16
     - 177.3, 157.1
   * - refbuf's last copy stage 1.5 times wider
     - -3.13
     - 10.51
     - 143.2, 128.2
   * - last copy stage built as the mux stage (three-high stack, 1.2 times starving)
     - -13.68
     - 7.49
     - 248.7, 240.7
   * - the same with 1.5 times starving
     - -8.17
     - 9.22
     - 189.0, 181.6
   * - gate's b and c nfets 2.4 um instead of 1.2 um
     - -10.01
     - 8.41
     - 201.3, 176.4
   * - gate's b and c nfets 4.8 um, refbuf's output node at 5 fF
     - not run
     - 11.40
     - 159.0 fast and hot

Single injections read up to 0.7 ps from the testbench's own figure for the same case (8.21
against 7.53 ps fast and hot), because the reference lands a little differently on n4, so the
changes should be compared with the first row.

refbuf and the gates are left as they were. The skew has to be fixed where it arises, in the
charge that the mux's reference path holds when sel rises late in n0's high phase, or in when
the divider raises sel.

The figures are from the paths testbench on the extracted ring, in sign-off simulations at ss
with -40 C, at ss (which also ran 1.71 V and 125 C) and at ff (which also ran 1.71 V and 125 C),
and from single injections of its band 15 case at 0.5 V with each change in place.
