The bypass timer let go on a slow ramp
======================================

With the 2 ms filter in place and the old timer, a 1 ms supply ramp at tt (a copy of the startup deck, schematic) left vout 43 mV short 2 ms after the ramp ended.

Cause: the timer ran from the first bias current, and the start-up's kick pulls vbp low, so MT1 charged CT well inside the planned 50 us. The bypass let go at about 0.75 ms with vdd at 1.3 V and vraw 11 mV below its final value, and the filter then crept towards vraw with its own 2 ms.

Fix: the timer is now held at zero by MR1 while the supply check reads low, and by MR2 while the start-up acts, so it starts only once vdd is above about 1.5 V and the bias runs. A dip re-arms it the same way. The rows startup_ramp100, startup_ramp1m and startup_dip cover it.
