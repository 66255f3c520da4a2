Logic flow
==========

The control logic (``thalm_ctrl`` in ``rtl/``) is placed and routed by the kit's stock
OpenROAD-flow-scripts flow for sky130hd. ``flow/run.py`` runs the flow's own Makefile
with ``flow/config.mk``, then times the routed design at the slow and the fast corner,
each in its own OpenROAD session with the 5 % derate, and prints three figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - ``violations``
     - Detailed-route DRC violations (records in the route report ``5_route_drc.rpt``) plus
       the nets that fail the antenna check at the end of detailed routing
     - ``route_violations``, at most 0
   * - ``slack_slow_ns``
     - Worst of setup and hold slack at the slow corner, recovery and removal included
     - ``slack_slow``, at least 0
   * - ``slack_fast_ns``
     - The same at the fast corner
     - ``slack_fast``, at least 0

A missed slack also prints the worst path. A failed flow stage, a missing report or a
figure that can't be read stops the script with a message and a non-zero exit.

Running the flow
----------------

``make flow`` runs the script with its results under ``build/flow``. You can name another
work folder and the number of cores::

    python3 -m flow.run build/flow_wide --cores 2

The flow's results, logs, reports and objects go under the work folder, never under the
flow's installation. The sign-off bench ``flow`` runs the same script in its own run folder.
Make is incremental, so a second run in the same folder repeats only the stages whose inputs
have changed, and always repeats the timing.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``SYNTH_HDL_FRONTEND``
     - ``slang``
     - The flow passes every file of ``rtl/`` to Yosys's built-in ``read_slang`` at once,
       so the SystemVerilog needs no conversion and no synthesis hook.
   * - ``SYNTH_ARGS``
     - ``-noabc``
     - Without it, adders are mapped to slow ripple chains.
   * - ``CORNERS``
     - ``slow fast``
     - ``sky130_fd_sc_hd__ss_100C_1v60`` and ``sky130_fd_sc_hd__ff_n40C_1v95``, so that every
       repair sees both corners
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 40 %, 0.60
     -
   * - ``HOLD_SLACK_MARGIN``, ``SETUP_SLACK_MARGIN``
     - 0.1 ns, 0.05 ns
     - Margin over the flow's own estimate of the final slack
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - The hook sources the constraints again once the tree is built, so that the clocks are
       propagated, then repairs timing and legalises the placement.

The constraints are ``flow/thalm_ctrl.sdc``. The flow reads them from its own copy of the
path (``THALM_SDC``), because ``SDC_FILE`` is no longer set in the clock tree stage.

Clocks
------

.. list-table::
   :header-rows: 1

   * - Clock
     - Period
     - Reason
   * - ``ref_in``
     - 20 ns
     - The 50 MHz reference
   * - ``div3``
     - 2.417 ns at the fast corner, 3.984 ns at the slow corner
     - The ring over three at the top of its top band: 1241 MHz at ff and 752 MHz slow and
       cold on the extracted ring. In lock it runs at 200 MHz.

``div3`` clocks only the edge counter of ``band_search`` (``div3_count`` and ``div3_gray``).
Its period follows the corner because the ring and the logic share the die's process, and at
the slow corner the ring can't run faster than 251 MHz. The flow's session holds both corners
under one constraint, so it is given the slow corner's period, and the fast corner's setup at
2.417 ns is judged by the timing after the flow.

Ports and exceptions
--------------------

.. list-table::
   :header-rows: 1

   * - Ports
     - Timed against
     - Budget
   * - ``sel``, ``write``, ``addr``, ``wdata``
     - rising edge of ``ref_in``
     - input delay 0 to 4 ns
   * - ``rdata``, ``locked``
     - rising edge of ``ref_in``
     - output delay 0 to 4 ns
   * - ``early``, ``in_window``
     - falling edge of ``ref_in``
     - input delay 0 to 5 ns
   * - analog controls (``band``, ``code``, ``trim`` and the enables)
     - falling edge of ``ref_in``
     - output delay 0 to 2 ns
   * - ``rst_n``
     - both edges of ``ref_in``
     - output delay 0 to 2 ns
   * - ``por_n``
     - rising edge of ``ref_in``
     - input delay 0 to 4 ns
   * - ``ref_lost``
     - none
     - false path

The arbiter and the lock window latch their decision about 250 ps after the later edge of
the pair compared at the falling edge of ``ref_in``, and hold it for the period, so
``early`` and ``in_window`` are timed from that edge. The analog controls must settle before
the injected edge, which is the falling edge of ``ref_in``. The release of ``rst_n`` is
launched from the falling edge and must reach the divider before the next rising edge.

The exceptions are:

* ``ref_lost`` is a false path. It passes a two-flop synchronizer, and when it falls, the
  flag it sets asynchronously already holds its own value.
* The count crosses from ``div3`` to ``ref_in`` in Gray code, so only the skew between its
  bits matters. The crossing is bounded to one ``div3`` period by ``set_max_delay
  -ignore_clock_latency`` and has no hold check.
* ``por_n`` into the ``div3`` registers is a false path, because the ring is off while
  ``por_n`` is low (``ring_en`` clears with it), so ``div3`` is still when the reset
  releases.

Note that the logic has no reset synchronizer, so the release of ``por_n`` is timed against
``ref_in`` like a registered input.

Results
-------

The figures below are from ``python3 -m flow.run build/flow`` on this tree (the routed
layout with OpenRCX parasitics, timed by OpenROAD at one corner a session). The sign-off
bench gave the same three figures in its own run folder.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - Setup slack
     - 0.655 ns
     - 1.338 ns
   * - Hold slack
     - 0.618 ns (removal of ``por_n``)
     - 0.158 ns (``wdata`` into CTRL)
   * - Printed slack
     - 0.618 ns
     - 0.158 ns

The worst setup path at both corners runs through the ``div3`` counter's incrementer
(``div3_count[0]`` to ``div3_gray[8]``). The route report holds no violation and the
antenna check finds none, with no diode inserted, so ``violations`` is 0.

.. list-table::
   :header-rows: 1

   * - Stage
     - Cells
     - Cell area
   * - Synthesis
     - 2438
     - 22050 um2
   * - Routed, without 696 tap cells and the fill
     - 2560, of which 344 flip-flops, 46 clock buffers and 178 repair buffers
     - 24143 um2

The core is 54133 um2. The flow took 441 s on 2 cores (12 CPU-minutes), most of it in
routing. Pin access runs twice, for global and for detailed routing, at about a minute each,
and detailed routing needs four or five passes to clear the thousand or so met1 shorts of
its first pass. A lower utilisation (30 %) and a larger met1 adjustment in global routing
did not shorten it.

Limits
------

The parasitics come from one extraction with the kit's nominal rules, at both corners.
``div3`` is given the slow corner's period in the flow, so the flow does not repair setup
at the fast corner's 414 MHz. The timing after the flow judges it.
