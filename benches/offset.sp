Davrin offset: input offset voltage from a settled transient
.include ../spice/davrin_tia.spice

* Powered up by a ramp from an all-zero state (uic), so no operating point is
* solved: a mismatch sample can throw the kit's resistor model off in one.
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 10

xdut vdd 0 iin vout davrin_tia
cpd iin 0 9p
cdrv drv iin 1p
vdrv drv 0 dc 0
cl vout 0 2p

.save v(iin) v(xdut.xtia.vref) v(vout) i(vsup)
.tran 0.1u 250u 0 0.2u uic

.control
run
wrdata offset.dat v(iin) v(xdut.xtia.vref) v(vout) i(vsup)
.endc
.end
