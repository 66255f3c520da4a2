Long runs
=========

Runs too long for the sign-off run are make targets (``make long`` runs each of them at tt, ss and ff). Their results are recorded here, failures too. Every figure is from the schematic (transistors with estimated wire loads). The reference stop took 15.5 to 16.5 CPU-minutes a corner.

Reference stopped for 2 us
--------------------------

``bench/refstop.sp`` holds the detector, pump, hold switch, loop capacitor, bias, preset and refdet on transistors, with the lost-reference gating wired as in the top level (three ``gate`` blocks fed by ref_ok). A 50 MHz clock drives both ref and a stand-in for n4, which passes fbgate only while injection is on. The reference stops for 2 us, stuck low and then stuck high, and returns, and the divider reset pulses low once it is back, as the restart does. The calibration preset sets vctrl once at the start and is not applied again. The bench prints the largest move of vctrl during each stop, the delay from the last reference edge to ref_lost, and whether ref_lost clears at the restart.

.. list-table::
   :header-rows: 1

   * - Corner
     - lost_delay_ns
     - vctrl_drift_mv (low, high)
     - Limit
     - State
   * - tt
     - 21.4
     - 32.0, 32.0
     - 5 mV
     - fails
   * - ss
     - 21.7
     - 32.2, 33.3
     - 5 mV
     - fails
   * - ff
     - 21.1
     - 32.8, 33.2
     - 5 mV
     - fails

The tt row is from the run after refdet's latch was armed from the second compared pair (31.1 and 31.4 mV before); the ss and ff rows are from before that change. The bench has no largest time step of its own, so its drift figure moves by about 0.6 mV with unrelated netlist changes; at a 5 ps step the charge a cycle with and without the arming's loads agreed to 0.01 %.

ref_lost clears at the restart at every corner. With the reference stuck, the next feedback edge sets DN, and the detector's pulse bound ends it. The bound ends in the missed-reference flag, which opens the hold switch, stops the pump and takes injection off, so the ring runs free on the held vctrl. Most of the move is one bounded DN pulse, which ``bench/pfd_bound.sp`` measures as 23.9 mV at tt, 30.3 mV at ss and 19.6 mV at ff (its charge into vctrl at 0.85 V over 5 pF). The rest, 3.0 mV at ss and 7.5 to 13.6 mV at tt and ff, comes within a few nanoseconds of the pulse, while the hold switch opens and the pump is disabled. A 1.2 us cut of the run at tt showed 3.7 mV in the 5 ns after the pulse and 2.1 mV more over the next 20 ns, then no further drift. Its split between switch charge and the pump's disable has not been measured.

The 5 mV limit cannot be met by any detector that must let a legitimate pulse through. A pulse of Icp (about 150 uA) into 5 pF moves vctrl 30 mV/ns, so 5 mV allows 170 ps, while the bound must outlast a 300 ps error after calibration plus the detector's own reset. The row stays listed in ``signoff/pending`` with these figures, and the relock model carries the measured move per corner.

Before the bound, the same run moved vctrl 727 to 755 mV, because DN stayed on until refdet's timer tripped 45 to 55 ns after the last edge.

refdet's timer still fires as a second path. Its delay leaves the 40 to 60 ns window at the crossings (28.5 ns at ss with low resistors and capacitors, 84.4 ns at ff with high ones), because it follows the bias current, but the missed-reference flag now acts within one reference period.

Fast first pair after a restart
-------------------------------

The missed-reference latch is armed only after the first compared pair of a restart, so a
first pair that leads by more than the bound's window must not read as a lost reference. The
settling run of the loop bench (behavioural ring, tapbuf and divider, every other block on
transistors, the logic co-simulated through d_cosim) was run at the fast and hot crossing
with the preset aimed fast:

::

   python3 bench/loop.py dev --corner ff --vdd 1.71 --temp 125 --logic . --start-error=-350e-12 \
       --transistor refbuf,starve,buffer,cmpsync,gate,pfd,arbiter,lockwin,refdet,pump,hold,preset,bias,cloop

and once more with ``--start-error=-480e-12``. The bound's window there is 346 ps
(``pfd_bound`` at ff, 1.71 V, 125 C).

.. list-table::
   :header-rows: 1

   * - Preset aimed
     - Code
     - First pairs (ps)
     - Ring cycles a period
     - CPU
   * - 350 ps fast
     - 20
     - -257.1, -113.2, -73.7, -41.8, -23.1, settling to -2.7
     - 12 in all 24 periods
     - 692 s
   * - 480 ps fast
     - 21
     - -444.7, -156.6, -95.0, -56.6, -31.1, settling to -2.7
     - 12 in all 25 periods
     - 808 s

Both runs locked with no reference loss: every gated reference edge arrived where the run
placed it, which a parked loop would not give. The first period after the release is about
100 ps slower than the preset's tap predicts, so the first run's first pair stayed inside the
window, and the second run's, 445 ps fast, was beyond it. Its bounded DN pulse took about
290 ps off the next pair.

vctrl kick from the enables
---------------------------

``bench/enable_kick.sp`` holds the top level with the bias on, the hold switch open and vctrl
on the loop capacitor at the tap of code 18. ring_en rises at 20 ns, as in a wake, and
preset_en at 100 ns, as in a calibration. It prints the largest move of vctrl after each.

.. list-table::
   :header-rows: 1

   * - Corner
     - ring_en_kick_mv
     - preset_en_kick_mv
     - Limit
   * - tt
     - 0.028
     - 0.418
     - 1 mV
   * - ss
     - 0.027
     - 0.369
     - 1 mV
   * - ff
     - 0.032
     - 0.539
     - 1 mV
   * - ff, 1.71 V, 125 C
     - 0.038
     - 0.540
     - 1 mV

These come from ``signoff sim bench/long.toml enable_kick`` at each corner (``make long`` runs
the three corners). Neither enable kicks vctrl with the bias on. The preset's figure is the
start of vctrl's approach to the string's own tap, which lies about 0.5 mV below the nominal
tap that the bench starts from. The dips of 14 and 28 mV that the earlier settling run showed
at tt and ff, when ring_en and preset_en rose together, came with the bias switched on only
80 ns earlier; with the bias on from the start they are gone. Raising ring_en, rst_n and preset_en
together at 100 ns, with the code already on 18, moved vctrl by 0.42 mV as well (the same
deck, run once outside ``make long``).

The settling run still finds vctrl 4 mV under the tap at the release (-3.96, -4.09 and
-4.76 mV at tt, ss and ff). The logic drives code 0 until CALIBRATE and then changes the code
and raises preset_en in the same cycle, so the string's tree, still on the bottom tap, shares
its charge with vctrl as it connects. In the product the preset then settles for 50 periods;
the settling run cuts that wait to two periods to save CPU time, and the loop takes up the
rest of the offset as it settles.
