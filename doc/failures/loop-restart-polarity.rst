Reference polarity in the restart
=================================

The first loop run with the transistor ring and behavioural detector drove vctrl to the rail. The run's control steps assumed that ``ref`` rises with ``ref_in``, but refbuf inverts (two inverters and a starved replica stage), so cmp_en rose 5 ns after a rising edge of ``ref`` while ``ref`` was still high. refgate then made a false reference edge, the detector held UP for 14 ns, and every later reference edge paired with the feedback edge of the next period. Because each injection resets the ring's phase, no cycle slip undoes that pairing, and UP stayed on for most of every period.

The loop run now places its control steps from the polarity of ``ref``: ``ref_in`` falls where ``ref`` rises, and cmp_en, pump en and hold_n rise in the low half of ``ref`` after the first injection. The run that showed it was ``python3 bench/loop.py dev --transistor bias,cloop,ring,refbuf,tapbuf`` at tt. A lost pairing is not recovered by the loop itself: the logic must restart on lost lock (see the design review, Q1).
