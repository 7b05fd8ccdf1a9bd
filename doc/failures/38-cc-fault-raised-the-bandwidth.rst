A larger Cc moved no row of the model
=====================================

The planted fault was first a Cc unit drawn 37.31 um on a side for twice its area. On a copy with the patch applied, the model bench gave 94.6 kHz at tt and 59.9 kHz at ss_cold (``signoff sim signoff/davrin.toml model``), higher than without the fault, and the fitted Cc was 30.4 pF against 23.6 pF.

Cause: Magic's generator draws a MIM unit no larger than 30 um on a side, so Cc grew by (30/26.38)^2, not by two. And with an ideal amplifier the transimpedance is Zf + Rc + Rc Zf / (Rz + 1/sCc), whose roll-off is set by Rf Cf,eff Rz/(Rc + Rz), not by Cc. A larger Cc adds a pole-zero pair near the band and more damping, so the bandwidth does not fall.

Fix: the fault is Cfx drawn at twice its area (15.91 um on a side), which the generator allows. On a copy with that patch the model bench gives 33.2 kHz at tt and 21.4 kHz at ss_cold, under the row model_bandwidth's 50 kHz, and 51.7 kHz at ff_hot, while model_bw still holds the model to the transistors (0.07 to 0.09 %).
