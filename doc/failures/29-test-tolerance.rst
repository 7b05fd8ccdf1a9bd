A test tolerance hid an 8 % error
=================================

The new test of the noise bench's Johnson sources with the temperature coefficient restored passed even with the coefficient left out of the sources, where the density is 8 % high at -40 C (pytest, tests/test_tc_run.py).

Cause: numpy's allclose adds an absolute tolerance of 1e-8 by default, a tenth of these densities of about 1e-7 V/rtHz. The older test of the Johnson source at 27 C had the same slip.

Fix: both tests compare with atol = 0, so only the 1 % relative tolerance stands. The new test now fails with the coefficient left out.
