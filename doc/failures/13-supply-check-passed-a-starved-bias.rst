The supply check passed a starved bias
======================================

The first supply check, a unit PMOS from vbp into a PMOS gated by vraw against a quarter of the unit current, read the supply good from 0.74 to 1.19 V at ss_cold (DC sweep of davrin_bias alone, schematic), and a narrower vraw-gated PMOS against half the unit current did no better. A dip to 1.0 V would then not have re-armed the bypass.

Cause: below about 1.2 V at -40 C the bias is starved. It runs at about 3 nA, MB2 and MC2 sit in triode, and vbp (9 mV) and vraw (3 mV) are both near zero. The check compares vbp with vraw, and with a quarter-unit sink its margin was below the few millivolts between them.

Fix: MG3 sinks three quarters of the unit current, so MG1 must stay close to saturation and vbp must clear vraw by several tens of millivolts. The check now passes between 1.46 and 1.53 V at tt, ss_cold and ff_hot and at the crossings of ss with res and cap low and of ff with res and cap high, and nowhere below.
