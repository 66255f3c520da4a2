Time step of the closed-loop runs
=================================

Both closed-loop runs use trapezoidal integration with a 2 ps step and a largest step of
8 ps (``.tran 2p ... 0 8p``). A 4 ps step with a largest step of 16 ps would cut the CPU
time of each run by about a third, so it was compared with the 2 ps step at tt before being
taken. It moved the figures by more than their resolution, so the runs keep the 2 ps step.

Every run below is on the schematic at tt (1.8 V, 25 C), band 10, with the fit measured by
the loop run itself (v600 0.8327 V, 327 MHz/V). The settling runs have the logic
co-simulated through d_cosim and 14 periods. You repeat them with
``python3 bench/loop.py loop --corner tt --fit FIT --logic TREE --time-step STEP``, and the
transistor run alone with ``--transistor-from 0.83692``.

Settling run
------------

The behavioural ring is calibrated at the run's own step, so its frequency at v600 is
600.01 MHz at both steps.

.. list-table::
   :header-rows: 1

   * - Figure
     - 2 ps (``build/cs2``)
     - 4 ps (``build/cs4``)
   * - First error
     - -456.3 ps
     - -460.7 ps
   * - Largest difference of an error
     -
     - 7.4 ps (third period)
   * - Last error
     - -7.7 ps
     - -7.1 ps
   * - vctrl at the end
     - 0.83692 V
     - 0.83633 V
   * - CPU time
     - 505 s
     - 316 s

Neither run had settled after 14 periods, so part of the 0.59 mV difference in the end
vctrl comes from their different paths. It is still three times the 0.2 mV that the 2 ps
settling target allows at 327 MHz/V.

Transistor run
--------------

Both runs start from the same vctrl (0.83692 V), so the step alone separates them.

.. list-table::
   :header-rows: 1

   * - Figure
     - 2 ps (``build/cs2``)
     - 4 ps (``build/t4``)
   * - Errors per period (ps)
     - 30.9, 2.5, 14.1, 8.5, 6.9, -57.1, 28.7, 3.4, 5.9, 0.7, 0.1
     - 39.7, 6.5, 18.9, 11.3, 9.1, -56.0, 30.1, 4.3, 6.9, 2.0, 0.9
   * - locked
     - 1
     - 1
   * - spur_dbc
     - -28.18
     - -27.62
   * - power_mw
     - 3.089
     - 3.090
   * - Error jump at the reference step
     - -66.9 ps
     - -69.1 ps
   * - Correction after the step
     - +18.9 ps
     - +17.1 ps
   * - CPU time
     - 351 s
     - 253 s

The errors differ by 8.8 ps in the first period and by about 1 ps at the end, and the spur by
0.56 dB. Only the power and the count are unchanged. The 4 ps step is not used.

The same transistor run at a 1 ps step (largest step 4 ps, ``build/t1``) shows what the 2 ps
step itself leaves. Its errors are 29.0, 1.4, 13.3, 7.7, 6.3, -57.5, 28.3, 3.2, 5.6, 0.5
and -0.1 ps, within 1.9 ps of the 2 ps run in the first period and within 0.8 ps after it,
with spur_dbc -28.31 and power_mw 3.089. The difference falls with the square of the step,
as trapezoidal integration predicts, so the 2 ps errors carry about 2 ps of step error in
the first period and under 1 ps later. That run took 875 s of CPU.

Step taken for the settling run
-------------------------------

The settling run hands only its vctrl on, and the transistor run starts from it through its own
restart. With the 2 ps settling run, the transistor run's first error at tt was 34 to 35 ps
before the loop took it out. The 0.59 mV above is about 6 ps of first error at 327 MHz/V,
well inside that. The settling run therefore takes the 4 ps step, which keeps make check under
its CPU budget, and the transistor run keeps the 2 ps step. The comparison that argued against
it is kept above as it was measured.

Divider bench
-------------

The divider bench's band scan takes steps of up to 20 ps and its duty run steps of up to
a hundredth of a 600 MHz period (17 ps), where they were 10 ps and 8 ps. One nominal run at
each of tt, ss and -40 C, and ff at 1.71 V and 125 C moved the 200 MHz duty by at most
0.015 % and the 600 MHz duty by at most 0.020 % (50.4306 to 50.4239 % and 50.4876 to
50.4680 % at tt), under a tenth of the 0.3 to 0.4 % sigma of the mismatch samples, and cut the
run from 17.9 s to 11.8 s at tt. These runs were copies of the bench's deck from ``signoff sim`` on the schematic
before the tap buffer and the output buffer were widened.

Capture bench
-------------

The capture bench takes the same steps as the divider bench. One nominal run at tt moved the
early window from 344.8 to 347.1 ps, the late window from 1014.39 to 1014.20 ps and the restart
margin from 250.1 to 250.0 ps. The early window's own resolution is the spacing of the bench's
early steps, 7 to 15 ps at tt, so no figure moved by more than its resolution, and the run
took 128 s of CPU time against 204 s. The runs were copies of the bench's deck from
``signoff sim`` at tt on the schematic, with the widened tap buffer.
