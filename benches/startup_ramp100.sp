Davrin startup: 100 us supply ramp, then vout settling
.include ../spice/davrin_tia.spice

vsup sup 0 pwl(0 0 100u {vdd})
rsup sup vdd 10

xdut vdd 0 iin vout davrin_tia
cpd iin 0 9p
cdrv drv iin 1p
vdrv drv 0 dc 0
cl vout 0 2p

.save v(vout) v(xdut.xtia.vref) i(vsup)
.tran 0.1u 2.4m 0 0.2u

.control
run
wrdata startup.dat v(vout) v(xdut.xtia.vref) i(vsup)
.endc
.end
