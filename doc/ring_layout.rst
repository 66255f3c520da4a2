Ring layout
===========

The ring is Thalm's one drawn block. ``layout/ring.py`` draws it with klayout.db from the
devices of ``circuit/ring.spice`` and its starving bias ``circuit/starve.spice``, and writes
``build/layout/ring.gds``. No GDS is committed, so ``make gds`` (and ``.ci/run``) draws it
before every sign-off run. ``make layout`` draws it, extracts it with ``signoff extract``
(capacitance only) and prints the wiring capacitance of each ring node. ``make plots``
redraws ``doc/ring_layout.png`` from the GDS.

.. image:: ring_layout.png

Floorplan
---------

The cell is one row of columns that share four horizontal rails: vss at the bottom, the
nfet row, a routing channel, the pfet row in one n-well, vdd with its n-taps, the four band
buses, the band switches and a second vss rail. From left to right it holds the control
inverters (band, select, delayed select and enable) with the switches that gate the mux's
starving pfets, the mux stage, the four starved stages in the order 4, 1, 3, 2, the starving
bias with its resistor string, and the two 2 pF tap capacitors.

Every starved stage is the same column. The starving pfet (12 fingers of 3.75 um at
0.5 um) and the starving nfet (6 fingers) sit on the left, the core pfet and nfet on the
right, and one metal 2 jog joins each starving drain to its core source. The stage output
rises on metal 3 over the core devices to the bank, and the stage input comes down the
column's right edge on metal 2 to both core gates. The bank's four MIM capacitors stand
over the starving devices, each over its own switch, and their top plates are joined on
metal 4 to the stage output. The starving gates run through every column as two metal 1
buses, nbias at the top of the nfet row and pbias at the bottom of the pfet row. The mux
column holds the reference path on the left and the feedback path mirrored on the right,
with n0 and the n0 hold device between them.

The interleaved order keeps the longest stage-to-stage run to two columns. Each ring node
takes its own channel track, with an empty track on either side of it, so that no two ring
nodes run side by side. n0 is the longest node, because it leaves the middle of the wide
mux column and is also the cell's output to the tap and divider.

Extracted loads
---------------

The table gives the wiring capacitance on each node of the extracted ring (``make
layout``, total of the extracted capacitors to every other net, with the devices' junctions
left to their models).

.. list-table::
   :header-rows: 1

   * - Node
     - Wiring
     - Schematic estimate before the layout
   * - n0
     - 29.2 fF
     - 3 fF
   * - n1, n2, n3, n4
     - 16.3, 13.9, 15.6, 16.1 fF
     - 3 fF
   * - p1 to p4 (starving pfet drains)
     - 12.3 fF
     - 1 fF
   * - q1 to q4 (starving nfet drains)
     - 6.3 fF
     - 1 fF

Most of a ring node's wiring is local to its stage: the source and drain strips beside the
gates of the core devices and the strips of the next stage's inputs. refbuf's four copy
stages carry the extracted loads as lumped capacitors (15 fF on each copy node, 12 fF and
6 fF on the starving drains), so the reference path keeps matching the ring.

Top band after extraction
-------------------------

The extracted ring runs slower than its schematic by a ratio that falls toward the top
band, where the bank's capacitors are switched out and the wiring is a larger share of each
node. The ring was therefore sized on its extracted top band at ss and slow and cold.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Top band at ss, 125 C
     - Top band at ss, -40 C
     - Bottom band at ff
   * - Schematic, wire estimates
     - none
     - 787.2 MHz
     - 796.3 MHz
     - 360.8 MHz
   * - 1
     - first drawing: node tracks padded to one length and side by side, starving mirror 1:10
     - 556 MHz
     - 547 MHz
     - 291.5 MHz
   * - 2
     - node tracks spaced by empty tracks and unpadded, starving mirror 1:16 (xmpd 2.8 um)
     - 730.3 MHz
     - 752.3 MHz
     - 419.5 MHz

Attempt 1 put the extracted top band at 0.71 of the schematic at ss and 0.69 slow and cold,
below 660 MHz. Side by side, the padded tracks coupled adjacent ring nodes by up to 5 fF,
which the stages see twice over. Attempt 2 spaced the tracks, which took 5 to 7 fF off each
node, and raised every stage's current by 1.6 through the starving mirror alone. The bottom
band rises with the current, so it now has 7 % of margin at ff (419.5 MHz against 450) and
14 % fast and hot at 1.71 V (386.5 MHz). The figures of attempt 1 come from
``signoff run signoff/ring.toml`` on that drawing; those of attempt 2 from the ring and
frozen benches of ``signoff/thalm.toml`` on the extracted ring (``signoff sim``).

A sweep of the schematic with an added load on each ring node and the mirror's width gave
the trade: with 16 fF a node, the top band at ss rises from 632.9 to 754.1 MHz as xmpd
narrows from 4.5 to 2.8 um, while the bottom band at ff rises from 324.2 to 444.0 MHz. A
narrower mirror would push the bottom band past 450 MHz at ff.

Sign-off
--------

``signoff/ring.toml`` signs the ring off as an analog block with its locked row
(``range_high`` at tt, ss, ff and ss_cold on the extracted ring), DRC in the kit's KLayout
deck and Magic's rules, LVS against the ring and its starving bias, and extraction. Its
planted fault ``bank_plate_open`` moves the via of each band switch's drain riser off the
capacitor's plate, which LVS finds.

Signoff's KLayout deck is the kit's ``sky130A_mr.drc``. The kit's other KLayout deck,
``sky130A.lydrc``, has its front-end rules switched off as installed. Run on the drawing
from a scratch copy with them switched on, it finds every poly contact enclosed by its npc
and poly (licon.15, licon.8), because each resistor head's 2.0 um contact stands 0.08 um
inside the poly's outer end and 0.175 um inside the npc. The same run still reports the
items listed under Known issues in the README.
