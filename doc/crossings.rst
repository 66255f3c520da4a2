Passive crossings
=================

The corners pair slow transistors with high passives and fast transistors with low passives.
The crossings that pair them the other way, ss with low resistors and capacitors at 1.71 V and
125 C, and ff with high ones at 1.89 V and -40 C, can't be set by the sign-off tool's ``at``
key, so ``make crossings`` runs the benches there through ``bench/crossings.py``, with no
mismatch. The supply and temperature crossings (slow and cold, fast and hot at 1.71 V) are
rows of the sign-off run.

All figures below are from ``make crossings`` on the schematic, on the tree that widened the
tap buffer and the output buffer.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ss, low passives
     - ff, high passives
     - Row and limit
   * - ring
     - lowest band, highest band
     - 302.8, 883.7 MHz
     - 215.2, 1098.4 MHz
     - at most 450, at least 660 MHz
   * - ring
     - adjacent band overlap
     - 72.5 %
     - 79.0 %
     - at least 10 %
   * - divider
     - 200 MHz and 600 MHz duty
     - 50.55, 50.90 %
     - 50.50, 51.20 %
     - 48 to 52 %, 47 to 53 % (mean -/+ 3 sigma in the rows)
   * - capture
     - injections a period, release cycles, restart margin
     - 12, 12, 197.1 ps
     - 12, 12, 315.2 ps
     - 12, 12, at least 50 ps
   * - capture
     - early and late window
     - 371.3, 1041.6 ps
     - 370.4, 998.1 ps
     - at least 400 and 700 ps, early missed
   * - paths
     - path skew, worst band
     - 6.27 ps
     - 8.13 ps (band 15)
     - at most 8 ps, missed at ff
   * - arbiter
     - sign, lock window in and out
     - 1, 1, 0
     - 1, 1, 0
     - 1, 1, 0

The path skew at ff with high passives misses by 0.13 ps in the top band, the fastest ring,
where the reference path and refbuf's copy differ most. It stands in ``signoff/pending``.
The extracted ring will change the ring's node loads and the copy's match to them, so the
copy is to be matched again on the extracted ring.

The pump and the detector benches were run at these crossings once, outside CI, before their
last changes, and are not part of ``make crossings``.
