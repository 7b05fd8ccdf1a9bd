The noise bench's copy of RCL kept its old length
=================================================

The clamp replica's resistor RCL went from 70 to 150 um to hold iin nearer vref in an overload, and the noise bench's Johnson copy of it stayed at 70 um. tests/test_benches.py, which compares every res_xhigh_po of the netlists with the bench's copies node pair by node pair, failed on it.

Fix: the copies in benches/noise.sp, noise_range.sp and sweep_noise.sp are at 150 um.
