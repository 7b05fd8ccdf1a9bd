The transistor-level run asked for a range before ready had risen
==================================================================

With the reset synchroniser in the sequencer, ``python3 scripts/seq_gates.py --corner tt`` reported one problem: at the request of 70.3 us ``ready`` "falls after 80000.68 ns".

Cause: the deck released the reset at 2.3 us and asked for the 1 MOhm range at 70.3 us. ``ready`` now rises at 71.5 us after that release, two clocks later than before, so it was still low at the request, and the check took its fall at the following request as this one's.

Fix: the deck's first request is at 75.3 us, after ``ready`` has risen. The same run then reported no problems, with a gap of 4.0 us in both directions, ``ready`` falling within 0.7 ns of each request and rising 70.201 us after it, and ``series_on`` below half the supply 1.42 ns after ``rst_n`` fell in the 1 MOhm range.
