Beta multiplier without its high operating point
================================================

The 4x device of the beta multiplier was first written as one unit instance with
``mult=4``. The kit's ``sky130_fd_pr__nfet_01v8`` subcircuit accepts ``mult`` but does not
pass it on to the model, so the ratio K was 1 and the loop had no operating point at
10 uA. With the start-up still injecting, the cell settled at about 2 uA (vbias 0.66 V).

The 4x device is now four separate unit instances (``xmn2a`` to ``xmn2d``). Note that ``m=4``
does scale the kit device, while ``mult=4`` is silently ignored, so ratioed kit devices
in this project are written as repeated instances or as one wider device.

Shown by a transient of the bias cell alone at tt, 25 C (en stepped at 1 us, unit nfet
and pfet probes at 0.6 V and 0.9 V): 1.9 uA before the change, 10.0 uA after.
