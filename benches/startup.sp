Davrin startup: 10 us supply ramp, then vout settling
.include ../spice/davrin_tia.spice

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 10

xdut vdd 0 iin vout davrin_tia
cpd iin 0 9p
cdrv drv iin 1p
vdrv drv 0 dc 0
cl vout 0 2p

* The final value is taken 1 ms after the bypass of the vref filter lets go,
* because a residual error there decays with the filter's 200 us.
.save v(vout) v(xdut.xtia.vref) i(vsup)
.tran 0.1u 1.4m 0 0.2u

.control
run
wrdata startup.dat v(vout) v(xdut.xtia.vref) i(vsup)
.endc
.end
