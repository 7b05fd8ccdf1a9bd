An offset sample jumped to a false state
========================================

After the circuit changes for noise and bandwidth, the offset bench at tt (signoff sim, 30 samples, schematic) printed 1.98e7 mV for sample 27, and its 3 sigma read 1.15e7 mV.

Cause: between 20 and 30 us, while vout slewed back from its rail after power-up, the transient at its 0.2 us largest step jumped to one of res_xhigh_po's false states, with Rf's middle node at -4780 V and iin rising without end. The same sample settled normally with 0.1 us steps, with gear integration, with trtol = 1 or with reltol = 1e-4.

Fix: every simulation of the configuration runs at reltol = 1e-4, which kept every sample right (3 sigma -4.6 mV at tt). The offset bench now checks the working state at the end of its transient, so a sample in such a state reports no figure.
