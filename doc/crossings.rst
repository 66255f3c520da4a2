Passive crossings
=================

The corners pair slow transistors with high passives and fast transistors with low passives.
The crossings that pair them the other way, ss with low resistors and capacitors at 1.71 V and
125 C, and ff with high ones at 1.89 V and -40 C, can't be set by the sign-off tool's ``at``
key. You run the ring, divider, capture, paths and arbiter testbenches there with
``make crossings``, which assembles each deck through ``bench/crossings.py`` with the extracted
ring and no mismatch. The supply and temperature crossings (slow and cold, fast and hot at
1.71 V) are rows of the sign-off run.

Figures
-------

All figures below are from ``make crossings`` run on 23 December 2026 on the extracted ring.
Each is a single nominal run, while the duty rows of the sign-off run take the mean and 3 sigma
of 20 mismatch samples.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Figure
     - ss, low passives
     - ff, high passives
     - Row and limit
   * - ring
     - lowest band, highest band
     - 339.4, 793.7 MHz
     - 257.9, 1055.7 MHz
     - at most 450, at least 660 MHz
   * - ring
     - adjacent band overlap
     - 64.3 %
     - 81.9 %
     - at least 10 %
   * - divider
     - 200 MHz and 600 MHz duty
     - 50.69, 51.69 %
     - 50.54, 51.42 %
     - 48 to 52 %, 47 to 53 % (mean -/+ 3 sigma in the rows)
   * - capture
     - injections a period, release cycles, restart margin
     - 12, 12, 174.8 ps
     - 12, 12, 285.7 ps
     - 12, 12, at least 50 ps
   * - capture
     - release feedback, slow start
     - 1, 1
     - 1, 0
     - 1, 1
   * - capture
     - early and late window
     - 397.1, 1072.4 ps
     - 374.2, 991.8 ps
     - at least 400 and 700 ps
   * - paths
     - path skew, worst band
     - 6.71 ps (band 15)
     - 3.63 ps (band 15)
     - at most 8 ps
   * - arbiter
     - sign, lock window in and out
     - 1, 1, 0
     - 1, 1, 0
     - 1, 1, 0
   * - arbiter
     - flip point of the decision, at the gate outputs
     - -0.04 ps
     - -0.05 ps
     - no row (the trim search ends there)

The arbiter's rows were run again on 25 December 2026 with its sense amplifier, through
``bench/crossings.py arbiter`` at both crossings (schematic, since the arbiter bench holds no
ring), with the same sign and window results.

Misses
------

Two rows miss at the crossings:

- ``capture_early``: the early window is 397.1 ps at ss with low passives and 374.2 ps at ff
  with high passives, under the 400 ps asked. It misses at the corners as well, and its cause
  is described in the design failure note "Early capture window still short of 400 ps".
- ``slow_start``: 0 at ff with high passives (1 at ss with low passives). A natural edge 400 ps
  late is the early window's case at 400 ps, so this row follows ``capture_early``.

Neither cause is local to the crossings, and both stay open with their rows at the corners.

Path skew
---------

The worst path skew is in band 15 at 0.5 V at both crossings, 6.71 ps at ss with low passives
and -3.63 ps at ff with high passives as signed errors. The sign is the reverse of the corners'
(-6.10 ps at ss and 3.62 ps at ff in sign-off simulations of the paths testbench on the
extracted ring), because the low passives speed up the starved ring and the high
ones slow it, and the mux part of the error follows the ring's speed against the time at which
sel rises (design failure note "Path skew slow and cold comes from the mux, not from refbuf").
The 8.13 ps that the schematic read at ff with high passives no longer appears on the extracted
ring.

The pump and the detector testbenches were run at these crossings once, outside CI, before
their last changes, and are not part of ``make crossings``.
