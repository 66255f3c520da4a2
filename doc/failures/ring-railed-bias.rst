Ring starving bias rails and the band barely tunes
==================================================

The first ring biased its starving pfets from a diode of sky130_fd_pr__pfet_01v8 (w=1.2,
l=0.5), one tenth of a stage's starving pfet. That device has a threshold near 1 V at this
length, so the 40 to 50 uA of floor and vctrl current pulled pbias down to 0.16 V. Every
starving pfet then sat in triode, the stages ran unstarved, and band 15 moved only from
793 to 852 MHz between vctrl 0.5 V and 1.2 V at tt. A plain sky130_fd_pr__nfet_01v8 on vctrl
has the same kind of fault at the other end, because its threshold of about 0.65 V leaves
vctrl dead below that.

The fix uses sky130_fd_pr__pfet_01v8_lvt for the starving pfets and their diodes, and makes
the vctrl current with a sky130_fd_pr__nfet_01v8_lvt over about 10 kOhm of res_xhigh_po_0p35
degeneration, which keeps the gain close to linear from 0.5 V. pbias then sits near 0.8 V to
0.9 V at ss, and the band nearest 600 MHz tunes by 12 % (ss) to 24 % (ff) either side of its
middle.

The failing run was the ring testbench on the schematic at tt (1.8 V, 25 C) with the first
sizing.
