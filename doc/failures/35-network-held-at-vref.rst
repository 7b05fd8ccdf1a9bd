The network's block run held its ends at vref
=============================================

The first fit of the feedback network gave Rc = 71 kOhm, Rz = 48 kOhm and Cc = 16 pF, with a residual of 8 % (model bench at tt), where the drawn network is near 48 kOhm, 97 kOhm and 23 pF.

Cause: the sources that drive ``rc`` and hold ``iin`` were written from the bias's vref node, as benches/ota.sp does. vref is held by its 60 pF filter capacitor alone, about 265 kOhm at 10 kHz, so the held end moved with the network's current and the measured admittances were not the network's.

Fix: both sources go to ground at vref's operating point, read from the open-loop run. With Rf also drawn as a 16-section line (note 33), the fit's residual fell to 0.08 % and gives 48.1 kOhm, 97.6 kOhm and 23.6 pF at tt.
