Extracted ring short of its top band
====================================

Cause
-----

The first drawing of the ring padded every ring node's channel track to the length of the
longest one and laid the five tracks on adjacent channel tracks. Extracted, its top band
reached 556 MHz at ss and 547 MHz slow and cold against 660 MHz, 0.71 and 0.69 of the
schematic, and no band held 600 MHz at ss. Each ring node carried 20 to 22 fF of wiring
(33 fF on n0) against the 3 fF estimates. Up to 5 fF of it was coupling between the padded
tracks of adjacent ring nodes (n1 and n2 ran side by side for 48 um), which switch in
opposite directions, so the stages saw it twice over.

Fix
---

The ring nodes now take every other channel track, with an empty track between any two, and
each track runs only from its stage's output to the next stage's input. That took the wiring
to 14 to 16 fF a node (29 fF on n0). The starving mirror narrowed from 4.5 to 2.8 um, so
every stage carries 1.6 times the diode current, which brings the extracted top band to
730.3 MHz at ss and 752.3 MHz slow and cold. The bottom band rose with it, to 419.5 MHz at ff
and 386.5 MHz fast and hot at 1.71 V, under the 450 MHz limit. The attempts and the sweep
that chose the mirror are in "Ring layout".
