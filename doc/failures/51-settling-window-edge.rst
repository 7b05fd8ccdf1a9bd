The settling window reached into the next change
================================================

The first run of tests/test_logic.py found 4.5 mV of settling error on a trace that had settled to microvolts, and the settling check failed where it should have passed.

Cause: benches/logic.py took the window from the rise of ``ready`` up to and including the sample of the next change of the request. vout moves on that same sample, so the window's last point already belonged to the next change.

Fix: the window, the final-value window and the settling span all end before the next change. The test of a known exponential now gives the analytic error within 2 %.
