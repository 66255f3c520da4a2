600 MHz duty missed slow and cold
=================================

At the slow and cold crossing (ss, 1.71 V, -40 C) the divider bench gave clk600 a duty of
47.40 % with no mismatch and 46.14 % as mean - 3 sigma over 20 samples, against the 47 %
of the project's own row. At the corners themselves the row was met (50.3 to 51.0 % with no
mismatch), and fast and hot at 1.71 V clk600 ran at 51.48 %.

Each stage's share was found by timing the duty at every node of the chain. n0's duty moves
from 47.9 % cold to 52.4 % hot, and tapbuf's first stage pulls it about half-way back to
50 %. The rest came from the stages that drive large loads at the end of a weak edge:
tapbuf's second stage took 1.8 % off cold and added 0.4 % hot, and the output buffer's last
stage took 2.4 % off cold. Both pull up more slowly than they pull down at ss and -40 C,
and the difference is a larger share of a 1.6 ns period the slower the stage is.

tapbuf's second stage is now 1.5 times wider at a p/n ratio of 1.8, and the output buffer's
last two stages are 1.5 and 2 times wider at their old ratios. Over 20 samples clk600 now
averages 48.95 % slow and cold and 51.40 % fast and hot, and spans 47.68 to 50.23 % slow
and cold and 50.53 to 52.26 % fast and hot, and 49.98 to 52.11 % at ss, all
as mean -/+ 3 sigma. The larger output stages add switched capacitance to both outputs.

The wider tapbuf costs the early capture window about 40 ps at tt (344.8 ps against 386.1 ps
with the old tapbuf and the new output buffer, capture bench at tt). A fix in the output
buffer alone, with its last stage at p/n 2.1, met the row by 0.37 % slow and cold and 0.14 %
fast and hot, which the extracted ring would likely undo. The wider tapbuf was kept for the
margin, and the capture row, which was already missed, carries the cost.

The failing run was ``signoff sim signoff/thalm.toml divider --corner ss --at temp=-40`` on
the schematic. The stage shares came from copies of that deck with the duty timed at each
node, and the runs after the fix were the same command at that crossing, at ``--corner ff
--at vdd=1.71 --at temp=125`` and at tt, ss and ff. The crossings stand as rows
``clk600_duty_cold`` and ``clk600_duty_hot``.

On the extracted ring
---------------------

The first CI run on the extracted ring, with every stage at 1.6 times its old current, gave
clk600 46.94 to 49.62 % slow and cold (mean -/+ 3 sigma over 20 samples), again under 47 %,
while the corners stayed at 49.3 to 52.1 %. tapbuf's second-stage pfet is now 8.1 um, a p/n
ratio of 2.16. The divider bench then gave 47.98 to 50.56 % slow and cold and 50.58 to
52.67 % fast and hot at 1.71 V (``signoff sim`` at those crossings, extracted ring).
