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

Settled transistor run: coarser steps and device bypass
-------------------------------------------------------

Once the transistor run was made longer (six periods to settle, ten measured, five after the
step), three ways of paying for it were tried on the loop bench as CI runs it
(``signoff sim signoff/thalm.toml loop --corner C -j 1``) in copies of the tree, and compared
with the clean-clone CI run at the 2 ps step. None was taken. All of these runs came before the
model took every capacitance on vctrl, so their ``step_error_pct`` is the older model's, the same
in each column.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - CI, 2 ps
     - 4 ps transistor run
     - 4 ps, settling at 8 ps
     - device bypass, 2 ps
   * - tt: window errors, first and last (ps)
     - -4.1, -0.5
     - -4.5, -0.9
     - -4.1, -0.7
     - -19.6, -0.0
   * - tt: errors from the step on (ps)
     - -61.5, 17.1, 18.0, 11.1, 5.9, 3.2
     - -61.4, 17.0, 18.1, 11.2, 6.1, 3.5
     - -61.8, 17.1, 18.3, 11.3, 6.1, 3.5
     - -66.8, 14.6, 17.6, 10.0, 7.1, 3.3
   * - tt: spur_dbc, step_error_pct
     - -51.11, 11.64
     - -50.33, 10.36
     - -50.28, 9.65
     - -44.26, 17.80
   * - ff: errors from the step on (ps)
     - -60.6, 20.0, 20.5, 10.7, 4.5, 1.5
     - -58.8, 20.8, 20.1, 8.6, 3.3, 2.6
     -
     -
   * - ff: spur_dbc, step_error_pct
     - -47.09, 20.90
     - -48.11, 25.72
     -
     -
   * - ss: window_offset_ps, step_error_pct
     - 12.16, 13.59
     - 11.89, 13.50
     -
     -
   * - CPU of the transistor run, tt (s)
     - 885
     - 467
     - 527
     - 796
   * - CPU of the settling run, tt (s)
     - 522
     - 553
     - 460
     - 435

* The 4 ps transistor run (largest step 16 ps) halves its CPU time, but at ff it moves the errors
  after the step by up to 2.1 ps and the model agreement from 20.9 to 25.7 %, a quarter of the
  limit, so the figure would carry the step and not the loop.
* The settling run at 8 ps (largest step 32 ps) leaves its errors jumping by up to 27 ps from one
  period to the next (-18.7, -13.0, +13.9, -14.6 ps at tt) and its behavioural ring's calibration
  cannot be brought within 2e-5 of 600 MHz: six runs ended between 599.74 and 600.07 MHz. It
  saves 62 s.
* ngspice's device bypass (``.options bypass=1``, runs ``build/loop_tt`` in the copy) skips a
  device's evaluation while its voltages move little. It cut the transistor run by 10 % and the
  settling run by 17 %, but the window's errors no longer fall smoothly (-9.5, -9.5, -7.9, -7.7,
  -5.7, -0.2 ps) and its first error is 19.6 ps from the settled one, against 6.2 ps.

The closed-loop runs therefore keep the 2 ps transistor step and the 4 ps settling step, and
make check carries their cost (``ci_cpu`` in ``signoff/pending``).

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

Detector and pump bench
-----------------------

The pump bench finds v600, the control voltage at which the chosen band runs at 600 MHz, and
measures the static error there. Its band check stepped the ring's vctrl from 0.5 V to 1.2 V at
36 ns and timed the high end from 39 ns, while the starving bias was still following the step.
The bias follows a step of vctrl with a time constant near 4.4 ns at tt and 7 ns at ss, so the
high end read 532 to 577 MHz at tt, where the settled bands run at 618 to 654 MHz. Every tt
sample therefore moved up one band, and v600 sat at or within 7 mV of the 1.2 V end of the
window. The high end is now timed 25 ns after its step, and a v600 that the second band does not
reach either fails the run instead of being clamped. With the fix every sample kept its first
band.

The fixed bench was then made cheaper in three ways.

* The ring is timed in one run that pauses at each change of band or vctrl (``stop``, ``alter``
  and ``resume``), so the ring starts and settles once instead of in three or four runs. Band 0
  is timed from 30 ns, band 15 from 3 ns after its switch, and each end of the chosen band 25 ns
  after its step. That run takes steps of up to 40 ps instead of 20 ps.
* Each ring period is looked for at an early pause, and at a later one only for a slow band.
* The trim search simulates the second step's code, which gives the slope of the charge against
  the code. A trial more than one step from the zero crossing then takes its sign from that line.
  Over the 30 samples the line came within 0.4 of a step of every simulated trial, and every
  trial within one step of the crossing is still simulated, so the search ends on the code that
  the full search finds.

A run now has 4 to 6 operating points instead of 9 or 10. In the samples that kept their band,
v600 rose by 4 to 13 mV, because the low end is now timed 25 ns after a step from 0.85 V instead
of 30 ns after the ring starts, and the 40 ps step slows the ring a little. The 40 ps step and the
earlier timing of band 15 also raised the band estimates by up to 0.09 of a band, which moved two
samples that lay within 0.02 of a band boundary up one band (tt sample 4 and ss sample 5). ss
sample 6, whose charge at code 5 was 3 aC with the fix alone, ended one code higher. The worst
static error moved by at most 0.11 ps, against 0.97 ps for a tenth of its margin at ss.

Each cell gives the worst static error with its sample, then the range over the 10 samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before the fix
     - After the fix
     - After the speed changes
   * - static_error_ps
     - tt
     - 2.367 (8), 0.183 to 2.367
     - 2.644 (8), 0.227 to 2.644
     - 2.626 (8), 0.210 to 2.626
   * - static_error_ps
     - ss
     - 11.427 (7), 0.678 to 11.427
     - 10.296 (7), 0.473 to 10.296
     - 10.402 (7), 0.309 to 10.402
   * - static_error_ps
     - ff
     - 2.360 (4), 0.016 to 2.360
     - 2.203 (9), 0.024 to 2.203
     - 2.292 (9), 0.088 to 2.292
   * - v600 (V)
     - tt, ss, ff
     - 1.193 to 1.200, 0.999 to 1.200, 1.072 to 1.200
     - 1.036 to 1.140, 1.004 to 1.112, 0.950 to 1.021
     - 1.021 to 1.127, 0.918 to 1.103, 0.955 to 1.028
   * - band600
     - tt, ss, ff
     - 10 to 11, 14, 4 to 6
     - 9 to 10, 13, 4 to 5
     - 9 to 10, 13 to 14, 4 to 5
   * - trim_code
     - tt, ss, ff
     - -12 to 10, -10 to 15, -14 to 3
     - -12 to 10, -10 to 15, -15 to 5
     - -12 to 10, -10 to 15, -15 to 5
   * - untrimmed_error_ps
     - tt, ss, ff
     - -26.80 to 22.63, -24.69 to 48.15, -30.17 to 7.22
     - -27.49 to 22.78, -25.17 to 47.30, -31.29 to 9.74
     - -27.39 to 22.81, -25.18 to 47.56, -31.28 to 9.59
   * - icp_up_ua
     - tt, ss, ff
     - 121.9 to 159.0, 131.7 to 162.5, 123.0 to 164.9
     - 126.2 to 162.8, 134.8 to 169.1, 126.0 to 170.5
     - 125.9 to 162.5, 134.4 to 168.5, 125.9 to 170.5
   * - icp_dn_ua
     - tt, ss, ff
     - 124.5 to 166.9, 144.3 to 180.7, 118.0 to 164.5
     - 126.0 to 168.6, 144.3 to 181.8, 120.3 to 165.7
     - 125.9 to 168.4, 146.8 to 181.8, 120.2 to 165.8
   * - icp_ua
     - tt, ss, ff
     - 124.8 to 162.9, 139.2 to 171.6, 121.5 to 164.7
     - 128.3 to 165.7, 141.0 to 175.5, 124.0 to 168.1
     - 128.0 to 165.4, 140.7 to 175.2, 124.0 to 168.1

Over the 30 runs of the static error row the bench took 58.5 CPU-minutes before and 33.1
CPU-minutes after, 117 s and 66 s a run, as ``tools/run_times.py`` reads the two runs made side
by side on a shared machine. The fix alone took 55.8 CPU-minutes in a separate run. The runs were
``signoff sim signoff/thalm.toml pfd_pump`` on the schematic, 10 samples at each of tt, ss and ff.

Divider bench, scan step and end of the duty run
------------------------------------------------

The band scan takes steps of up to 40 ps instead of 20 ps, which moves its band 15 frequency by
0.3 % and only places the band. The duty run pauses at the first clk200 rise after the settling
time and ends a quarter of a clk600 period after the last edge that the duty uses, where it ran to
a fixed 2.4 clk200 periods. Three of the 100 samples moved to the neighbouring band, which moves a
sample's 200 MHz duty by up to 0.085 %. The pauses change a sample's duty by up to 0.07 %, the
noise of a single-period duty at this step. No row figure moved by more than 0.02 % and no end of
a mean +/- 3 sigma by more than 0.04 %, under a tenth of every margin (0.067 % for the 600 MHz
duty slow and cold). Over the 60 runs at tt, ss and ff the bench took 20.7 CPU-minutes against
23.6, in separate runs on the shared machine.

The duty run was also timed from 20 ns, while the starving bias was still settling. At the slow
and cold crossing the ring then ran 2 % below its settled frequency, and both duties read 0.10 to
0.16 % high, more than a tenth of their margins. The duty is now timed from 30 ns. Between 30 and
50 ns one sample's 600 MHz duty then moved by 0.01 % and its 200 MHz duty by 0.07 %.

Each cell gives mean - 3 sigma to mean + 3 sigma over 20 samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - Scan step and end of run
     - Timed from 30 ns
   * - duty_pct
     - tt
     - 50.16 to 50.89
     - 50.17 to 50.87
     - 50.08 to 50.75
   * - duty_pct
     - ss
     - 50.23 to 51.06
     - 50.23 to 51.07
     - 50.10 to 50.93
   * - duty_pct
     - ff
     - 50.08 to 50.68
     - 50.04 to 50.70
     - 50.03 to 50.66
   * - duty_pct
     - ss, -40 C
     - 49.41 to 50.28
     - 49.40 to 50.29
     - 49.25 to 50.13
   * - duty_pct
     - ff, 1.71 V, 125 C
     - 50.31 to 50.97
     - 50.33 to 50.96
     - 50.21 to 50.90
   * - clk600_duty_pct
     - tt
     - 50.03 to 51.87
     - 50.04 to 51.87
     - 49.99 to 51.84
   * - clk600_duty_pct
     - ss
     - 49.98 to 52.10
     - 49.97 to 52.11
     - 49.92 to 52.04
   * - clk600_duty_pct
     - ff
     - 50.08 to 51.74
     - 50.10 to 51.74
     - 50.10 to 51.69
   * - clk600_duty_pct
     - ss, -40 C
     - 47.67 to 50.22
     - 47.67 to 50.21
     - 47.57 to 50.09
   * - clk600_duty_pct
     - ff, 1.71 V, 125 C
     - 50.52 to 52.26
     - 50.53 to 52.25
     - 50.48 to 52.22
   * - f_ring_mhz
     - tt, ss, ff
     - 617.6 to 665.1, 584.3 to 644.2, 661.2 to 698.6
     - 619.0 to 665.1, 586.3 to 646.8, 661.1 to 698.6
     - 624.5 to 670.8, 595.9 to 657.7, 664.0 to 700.9

With both changes the bench's 100 runs took 38.9 CPU-minutes against 38.4 before, side by side
on the shared machine, so the later window costs what the scan step and the earlier end save.
The runs were ``signoff sim signoff/thalm.toml divider`` on the schematic.

Path skew bench
---------------

The band search walks from a guess instead of bisecting. It times band 11, guesses the lowest
band that reaches 600 MHz from a step of about 8.5 % a band, and walks from there until it holds
that band and the one below it. Those are the runs that the bisection ends on, at the same vctrl
and with the same steps, so the loop's band and vctrl and every later run are unchanged. The
search takes 2 or 3 runs where the bisection took 4 or 5. A case whose reference is still more
than 5 ps off n4 after its two repeats now ends the run without figures, where it was written as
measured. No run met that.

.. list-table::
   :header-rows: 1

   * - Corner
     - loop_band, loop_vctrl (V)
     - error_loop_ps, error_band0_ps, error_band15_ps
     - path_skew_ps
     - Runs, before and after
   * - tt
     - 11, 0.90209
     - 4.04, 4.34, 2.10
     - 4.34
     - 13, 11
   * - ss
     - 14, 0.85137
     - 2.93, 5.66, 6.20
     - 6.20
     - 16, 14
   * - ff
     - 7, 0.83055
     - 3.94, 3.52, 1.37
     - 3.94
     - 14, 13
   * - ss, -40 C
     - 14, 0.90478
     - -1.49, 5.09, -0.09
     - 5.09
     - 15, 13
   * - ff, 1.71 V, 125 C
     - 8, 0.88504
     - 6.81, 6.42, 7.52
     - 7.52
     - 14, 13

Every figure is the same before and after. The five runs took 20.9 CPU-minutes against 23.8,
side by side on the shared machine. The runs were ``signoff sim signoff/thalm.toml paths`` on
the schematic, with the reference detector that loads refg and fbg.

Solver
------

Every deck that the Python benches write (loop, model, restart, wake, recovery and settling
runs) takes ngspice's KLU solver: ``model/spice.py`` puts ``.option klu`` after the header. The
deck benches (ring, divider, capture, pfd_pump, paths, frozen and the others) keep the default
sparse solver: with KLU in every deck, the clean-clone run of 24 December 2026 read pfd_pump's
sample 2 at ss with its pump at another operating point (design failure note "Pump current of
one mismatch sample follows the solver"), and the mismatch benches are judged on the solver
they were judged on before. Each deck below was run
twice by hand at tt, one thread each, side by side, once as the clean-clone CI run of
24 December 2026 wrote it (default sparse solver) and once with ``.option klu`` added. The
runs are scratch copies in a folder outside the tree.

.. list-table::
   :header-rows: 1

   * - Deck
     - CPU time, sparse / KLU (s)
     - Difference in figures
   * - Loop's transistor run, cut to 120 ns (extracted ring)
     - 436 / 337
     - same 15010 time points; refg, fbg, clk and clk600 edges within 1e-7 ps
   * - Wake deck with the logic co-simulated through d_cosim, cut to 160 ns
     - 382 / 269
     - same 20022 time points, every saved node's last value within 0.03 uV
   * - paths
     - 259 / 194
     - within 0.01 fs on every measure
   * - pfd_pump, sample 1
     - 59.2 / 46.6
     - none
   * - frozen
     - 256 / 231
     - within 0.01 fs on every measure
   * - ring
     - 163 / 137
     - every frequency within 0.002 %, band step 9.6788 % against 9.6777 %
   * - divider, sample 1
     - 20.4 / 19.4
     - none

The whole loop and model benches at tt were then run with KLU (``signoff sim signoff/thalm.toml
loop`` and ``model --corner tt -j 1``, side by side, with three wake runs and a recovery run on
the same machine). Every figure that they print is the same, to the last digit, as in the
clean-clone CI run; only the CPU times moved: the loop bench 1809 CPU-s against 2758
(characterisation 410 against 615, open-loop restart 249 against 373, transistor run 1149
against 1769), the model bench 1322 against 1786. The CI run's machine was more heavily loaded,
so part of these cuts is load, not solver.

ngspice does not run ``.noise`` with KLU: the model's ring noise deck with KLU in its header
stopped with "Noise simulation is not (yet) supported with 'option KLU'". The model's three
noise decks therefore take ``.option sparse`` after the header, and the ring noise deck then
wrote the same spectra, byte for byte, as with the sparse solver alone. A test checks that each
noise deck selects the sparse solver ahead of its noise analysis. The restart bench, which took
KLU on its own before, now takes it with the other Python benches.

The clean-clone run with KLU in every deck (shared with one recovery run) took
3278 s and 377.9 CPU-minutes for make check and failed row ``static_phase_error`` on pfd_pump's
ss sample 2 alone (335.5 ps); its loop, model and restart figures were those of the run before
at tt and ss, and within 0.5 % at ff.
