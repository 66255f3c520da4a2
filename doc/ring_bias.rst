Ring bias over temperature
==========================

The ring is starved from one bias block, ``starve``, which ring and refbuf each
instantiate. It is built so that the ring's frequency at fixed band and vctrl holds from
-40 C to 125 C, and a band and preset that the logic chose at one temperature end still
reach 600 MHz at the other.

Design
------

A resistor string of res_high_po divides vdd into two taps, taphi at 0.64 vdd (1.15 V at
1.8 V) and tapmid at 0.47 vdd (0.85 V). The taps are ratios of vdd, as the preset string's
are, and each carries 2 pF to ground. Three lvt nfet followers drive res_high_po resistors:
one from vctrl (10.7 kOhm), one from taphi (4.74 kOhm) and one from tapmid (3.28 kOhm). The
first two sink from the pbias diode, and the tapmid follower's current is mirrored 1:1 into
pbias, so the diode carries

    I = (vctrl - tapmid) / R1 + (taphi - tapmid) / R2 + 3.5 uA

while the vctrl follower conducts. The three followers run at 5 uA/um at mid-window and
the subtracted conductance equals the two added ones, so the followers' threshold shifts
cancel in the sum. The diode and its nfet copy starve the stages at sixteen times the diode
current, which the extracted ring needs for its top band ("Ring layout"). The 3.5 uA share of the beta multiplier's PTAT current offsets the
rise of the poly resistors (+8.6 % from -40 to 125 C) and centres the drift between ss and
ff.

Note that the kit's res_xhigh_po shows no temperature coefficient in ngspice, although its
model states one (doc/failures, high-ohmic poly resistor). Every resistor that sets a
current in the bias is res_high_po, whose coefficient is simulated.

The vctrl follower conducts from about 0.6 V, so the lowest 0.1 V of the window only moves
the frequency a little. The loop locks inside 0.55 to 1.15 V, where the tuning is close to
linear.

The band bank keeps the 6.5 fF least significant bit and makes the upper bits 14, 30 and
62 fF, slightly heavier than binary, so the bottom band reaches 390 MHz at ff while no band
step exceeds 12 %.

Frozen band
-----------

The frozen band bench (``bench/frozen.sp``) calibrates at -40 C and at 125 C as the logic
does: the band search counts div3 edges over 16 reference cycles with vctrl on the preset's
middle tap (code 16), drops every trial band that counts above 64 and keeps the nearer of the
last kept band and the band above it. When the two distances differ by one count or less,
the bench checks both bands, since one count of phase can tip the choice. The preset is the
tap nearest the lock point at the calibration temperature. The bench then runs the same band
at the other temperature end and finds the vctrl at which the ring runs 600 MHz,
piecewise linear between 0.55, 0.85 and 1.15 V. ``frozen_margin_mv`` is the least distance of
that lock point from 0.55 V or 1.15 V over both directions and every band checked.

The same bench measures the top band at 1.2 V and the bottom band at 0.5 V at -40 C, at
125 C, and at 125 C on 1.71 V. At ss the first of these is the slow and cold crossing, and at
ff the last is the fast and hot crossing at low supply.

Results
-------

All figures are from the schematic with estimated wire loads. They were made with
``signoff sim signoff/thalm.toml BENCH --corner C -j 1`` for the ring, frozen and starve
benches, and with ``python3 bench/crossings.py ring ...`` for the passive crossings, which
the sign-off configuration cannot set (its ``at`` key sets only supply, temperature and
parameters). The passive crossings are therefore not run in CI.

Ring testbench at the corners (``bench/ring.sp``):

.. list-table::
   :header-rows: 1

   * - Corner
     - fmin (MHz)
     - fmax (MHz)
     - Overlap (%)
     - Largest step (%)
     - Band at 600 MHz
     - Kvco (MHz/V)
     - Ring power (mW)
   * - tt (1.8 V, 25 C)
     - 258.0
     - 1014.5
     - 78.0
     - 11.1
     - 11
     - 342
     - 1.43
   * - ss (1.71 V, 125 C, passives high)
     - 191.5
     - 794.6
     - 73.9
     - 11.9
     - 14
     - 312
     - 1.13
   * - ff (1.89 V, -40 C, passives low)
     - 363.5
     - 1344.1
     - 81.0
     - 10.3
     - 6
     - 373
     - 1.89

Kvco is the band's tuning from 0.5 to 1.2 V over 0.7 V, and ring power includes the
starving bias.

Frozen band bench. Each line is one calibration end and one band that the search can keep.
The lock points are the vctrl for 600 MHz at the calibration end and at the other end.

.. list-table::
   :header-rows: 1

   * - Corner
     - Calibrated at
     - Band, preset
     - Lock point (V)
     - Margin (mV)
   * - tt
     - -40 C
     - 11, 17
     - 0.894 then 0.907
     - 243
   * - tt
     - 125 C
     - 11, 18
     - 0.907 then 0.894
     - 256
   * - ss
     - -40 C
     - 14, 19
     - 0.881 then 0.814
     - 264
   * - ss
     - -40 C (band 15 within one count)
     - 15, 11
     - 0.716 then 0.633
     - 83
   * - ss
     - 125 C
     - 14, 16
     - 0.814 then 0.881
     - 269
   * - ff
     - -40 C
     - 6, 15
     - 0.876 then 1.001
     - 149
   * - ff
     - -40 C (band 5 within one count)
     - 5, 18
     - 0.949 then 1.096
     - 54
   * - ff
     - 125 C
     - 7, 17
     - 0.922 then 0.810
     - 260

Range ends from the frozen band bench and from the passive crossings:

.. list-table::
   :header-rows: 1

   * - Case
     - Bottom band at 0.5 V (MHz)
     - Top band at 1.2 V (MHz)
     - Run
   * - ss, 1.71 V, -40 C, passives high (slow and cold)
     - 178.5
     - 803.6
     - frozen bench at ss
   * - ff, 1.71 V, 125 C, passives low (fast and hot, low supply)
     - 336.4
     - 1088.9
     - frozen bench at ff
   * - ff, 1.89 V, 125 C, passives low
     - 348.6
     - 1181.5
     - frozen bench at ff
   * - tt, 1.8 V, -40 C and 125 C
     - 250.9 and 257.8
     - 1030.2 and 978.5
     - frozen bench at tt
   * - ss, 1.71 V, 125 C, passives low
     - 304.6
     - 888.7
     - ``bench/crossings.py``, outside CI
   * - ff, 1.89 V, -40 C, passives high
     - 216.4
     - 1116.7
     - ``bench/crossings.py``, outside CI

The bias bench (``bench/starve.sp``) loads each starving line with one stage's device. At
vctrl 0.85 V the pfet stage current is 474 uA at tt and 25 C, and it falls by 5.0 % (tt),
2.8 % (ss) and 7.4 % (ff) from -40 to 125 C. The ring's own speed-up as it warms makes up
the difference, so the frequency at fixed codes moves by +2.3 % at 0.55 V and -3.7 % at
1.15 V in band 11 at tt.

The limiting cases of the frozen band row are the top band at ss and the bottom bands at ff.
At ss the ring speeds up by about 6 % at the low end of vctrl as it warms, and the preset's
middle tap sits at 0.82 V on 1.71 V, so a band kept cold locks lower when hot. At ff the ring
slows by up to 9 % at the top of vctrl, and the middle tap sits at 0.90 V on 1.89 V.

Temperature in one deck
-----------------------

The frozen band and bias benches change temperature inside one deck with ``option temp``
after each ``reset``. A ring run made that way matched a deck written at that temperature to
every printed digit. Both benches check that the second temperature reached the devices (a
follower's source must move by at least 15 mV) before they print a figure.

Cost
----

CPU time of one run of each bench, measured on a loaded 8-core machine:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - ring
     - 66 s
     - 67 s
     - 75 s
   * - frozen
     - 87 s
     - 95 s
     - 146 s
   * - starve
     - 1.2 s
     - 1.3 s
     - 1.2 s

Together they take about 9 CPU-minutes in a sign-off run. The frozen band bench at ff
costs most, because it tunes two bands there. The two passive crossings take 61 s and 83 s
and are not part of the sign-off run.
