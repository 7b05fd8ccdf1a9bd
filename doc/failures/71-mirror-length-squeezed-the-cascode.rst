A longer OTA mirror squeezed its cascode at low supply
======================================================

The OTA's PMOS mirror M7, M8 went from 6/1 to 12/2 um to cut its 1/f noise in the 1 MOhm range. At ff_hot and 1.7 V the NMOS cascode M5 then had 41.5 mV of Vds - Vdsat against the margin row's 50 mV (margin bench, schematic), from 110 mV before.

Cause: the longer mirror needs more Vsg at the same W/L, so nd1 sits lower under vdd, while M5's source f1 is set from vss by vcn.

Fix: 24/2 um, twice the W/L, which gives the Vsg back. M5 has 84 mV there, the least margin is 67.6 mV (the gain stage's sink with the clamp active), and the margin at 0 pF falls 2 deg, to 62 deg at ff_hot on the schematic.
