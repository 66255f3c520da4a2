Behavioural divider raised sel a cycle late
===========================================

After the divider began to raise sel from n4's fall, the loop bench gave no figures. In
the settling run at tt, sel rose 0.6 ns after the first compared reference edge, so
fbgate missed the natural edge. A lone feedback edge came 10.9 ns later, the pulse bound
ended its DN pulse, the missed-reference latch set and the loop opened.

The behavioural divider launched sel a fitted delay after the rising clk edge of the last
cycle, and the fit took that delay from the rising clk edge just before sel. The
transistor divider now raises sel from n4's fall, which comes before the last cycle's
rising clk edge, so the rising edge just before sel was the one a cycle earlier. The fit
gave 1539 ps at tt, and the behavioural divider added it to the wrong edge, 1.4 ns too
late.

The behavioural divider now launches sel from the falling clk edge that starts the last
cycle, and the fit takes sel's delay from the falling clk edge before it (696 ps at tt).
With this change the settling run at tt kept twelve cycles in each of its 20 periods and
settled to -4.1 ps.

The failing run was ``signoff sim signoff/thalm.toml loop --corner tt`` on the schematic.
The run after the fix was ``python3 bench/loop.py loop --corner tt`` with the tt fit, in
``build/dev_loop2``.
