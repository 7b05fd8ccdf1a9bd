Davrin startup: 1 ms supply ramp, then vout settling
.include ../spice/davrin_tia.spice

vsup sup 0 pwl(0 0 1m {vdd})
rsup sup vdd 10

xdut vdd 0 iin vout davrin_tia
cpd iin 0 9p
cdrv drv iin 1p
vdrv drv 0 dc 0
cl vout 0 2p

* The supply check passes near 1.5 V, so the bypass lets go while vdd still
* rises and the residual left in the filter is largest here. The final value
* is taken 2 ms after the release.
.save v(vout) v(xdut.xtia.vref) i(vsup)
.tran 0.1u 3.3m 0 0.2u

.control
run
wrdata startup.dat v(vout) v(xdut.xtia.vref) i(vsup)
.endc
.end
