Long runs
=========

Runs too long for the sign-off run are make targets (``make long CORNER=tt``). Their results are recorded here, failures too. Every figure is from the schematic (transistors with estimated wire loads).

Reference stopped for 2 us
--------------------------

``bench/refstop.sp`` holds the detector, pump, hold switch, loop capacitor, bias, preset and refdet on transistors in a locked-like state, stops the reference for 2 us (stuck low, then stuck high) and restores it. ref_lost opens the hold switch and disables the pump through kit cells that stand for the logic's asynchronous gates. The bench prints the largest move of vctrl during the stop and the refdet delay.

.. list-table::
   :header-rows: 1

   * - Corner
     - refdet_delay_ns
     - vctrl_drift_mv (low, high)
     - Limit
     - State
   * - tt
     - 50.0
     - 752.9, 755.2
     - 5 mV
     - fails
   * - ff
     - 45.2
     - 726.5, 726.6
     - 5 mV
     - fails
   * - ss
     - 55.0
     - 733.9, 733.0
     - 5 mV
     - void (ngspice error in the operating point), figures read from the log

The drift fails by two orders of magnitude. After the reference stops, the next feedback edge sets DN, and the pump sinks 150 uA (30 mV/ns on 5 pF) until refdet trips 45 to 55 ns later. No detector that watches the reference alone can act within the 170 ps that 5 mV allows. The fix belongs to the logic and the restart (design review, S1): stop the pump within the period of the missing edge and apply the stored preset again before the restart. Until then the item stands in ``signoff/pending``.

refdet's delay also leaves its 40 to 60 ns window at the crossings (28.5 ns at ss with low resistors and capacitors, 84.4 ns at ff with high ones), because it follows the bias current.
