A noise source in a loop changed the model's ac response
========================================================

The first model with Rf drawn as a 16-section line gave 94.5 kHz at 10 pF against 89.6 kHz for the transistors, 5.5 % off at tt (``signoff sim signoff/davrin.toml model --corner tt``), while the same elements in the bench's own Python sums matched the transistors to 0.1 %.

Cause: each section of the line carried its own white_noise source inside a genvar loop. OpenVAF then compiles a line whose admittance is not that of the sections written: with only Rf and cw left, the compiled line was 16 % off the ladder, and the same module without the noise lines matched it to 1e-8.

Fix: the sections carry no noise, and one Johnson source of 4kT/Rf sits across the whole line. Below 50 kHz the line's real part is within 1 % of 1/Rf, so the noise is the same. The model then matched the transistors' bandwidth to 0.04 % at tt, and tests/test_model.py holds the compiled model against the bench's sums to 0.1 %.
