Trim search read the arbiter's decision the wrong way round
============================================================

The arbiter's captured bit ``early`` is high when the feedback edge reaches the detector
first (the arbiter bench's case "fb error -20 ps" asks for 1). pump_trim counted a high
``early`` as a late vote and kept a bit while most votes were late, and a kept bit adds UP
current, which moves feedback earlier. Each step therefore moved the error away from the
arbiter's flip point, and the search ran to a rail.

The benches did not show it. The phase-domain model set ``early`` high for feedback late,
with no offset, which is how pump_trim read it, so the logic bench and the trim code that the
loop bench takes from the logic on the model agreed with each other and not with the
transistors. pfd_pump searched its trim on the sign of the pump's charge, and the arbiter
bench checked the sign of the bit alone. No run took the arbiter's output into pump_trim.

Fix
---

pump_trim counts a vote late when ``early`` is low. The arbiter bench now bisects the error
at which its bit changes (``sense``, ``flip_ps``), the model takes both from it, and the model
bench runs the logic's cold start on them at every corner (row ``cold_start_checks``).
pfd_pump searches its trim as pump_trim does, on the decision of its own arbiter instance in
each mismatch sample: a bisection over seven pairs finds the sample's flip point, and a code
votes late when its charge at that point is net DN. Rows ``trim_search_error``,
``trim_search_error_cold`` and ``trim_search_error_hot`` hold the result at tt, ss, ff and
both crossings. With the old reading 31 of the 35 logic cases miss.

Once the search ended at the arbiter's flip point, that point became the static error. The
arbiter's flop sampled the feedback grant about 165 ps after the later edge and needed about
55 ps of setup, so a grant still resolving read as "reference first". The nominal flip point
was -8.10, -10.45 and -5.77 ps at tt, ss and ff, -10.86 ps slow and cold and -8.11 ps fast and
hot at 1.71 V, and in pfd_pump's mismatch samples it reached -16.25 ps at tt. It also moved
by about 2.5 ps with the flop's previous bit (ss sample 1: -11.25 ps with one pair a run,
-8.75 ps with seven pairs in one run). The flop was replaced by a sense amplifier on the two
mutex outputs, clocked as before, and a NAND latch that holds the bit. The nominal flip point
is now -0.05, -0.07 and -0.05 ps at tt, ss and ff, -0.99 ps slow and cold and -0.04 ps fast
and hot at 1.71 V, and every case of the arbiter bench passes at the corners and crossings.

Runs
----

Before the fix, pfd_pump with the arbiter deciding at each code's settled error as pump_trim
counted (``signoff sim signoff/thalm.toml pfd_pump --corner tt --samples 2``, and the same at
ss, extracted ring): trim +15 with 43.1 and 46.5 ps at tt, trim -16 and +15 with 29.9 and
45.6 ps at ss, trim +15 with 64.3 and 76.2 ps slow and cold. With the fixed reading and the
old arbiter, six tt samples ended at 5.2 to 16.3 ps. The arbiter's flip points are from
``signoff sim signoff/thalm.toml arbiter`` (schematic) before and after the sense amplifier.
The figures after both fixes are in the datasheet.
