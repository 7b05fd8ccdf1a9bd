Davrin startup: 10 us supply ramp, then vout settling
.include ../spice/davrin_tia.spice

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 10

xdut vdd 0 iin vout davrin_tia
cpd iin 0 9p
cdrv drv iin 1p
vdrv drv 0 dc 0
cl vout 0 2p

* The final value is taken from 2 ms on, about one time constant of the vref
* filter (2 ms at tt) after its bypass lets go, so the residual has decayed.
.save v(vout) v(xdut.xtia.vref) i(vsup)
.tran 0.1u 2.3m 0 0.2u

.control
run
wrdata startup.dat v(vout) v(xdut.xtia.vref) i(vsup)
.endc
.end
