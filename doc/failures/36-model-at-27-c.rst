The model ran at 27 C at every corner
=====================================

The model's noise read 5.6 % low at ff_hot and 2.7 % high at ss_cold against the transistors (model bench, extracted core), while the bandwidth agreed to 0.1 %. Between 1 and 10 kHz the model's noise sat below Rf's own Johnson current at 85 C.

Cause: the deck that runs the model at 10 pF had no temperature line, so ngspice ran it at 27 C, and the model's Johnson sources use $temperature.

Fix: the model's decks take the corner's temperature. The noise error is now 0.8 % at tt, 0.4 % at ss_cold and 1.5 % at ff_hot, and a test checks the model's Johnson floor at 85 C.
