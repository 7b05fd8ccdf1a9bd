Davrin startup: supply dip to 1.0 V for 20 us, then vout settling
.include ../spice/davrin_tia.spice

* powered up over 10 us and settled by 1 ms, then 1 us edges around the dip
vsup sup 0 pwl(0 0 10u {vdd} 1m {vdd} 1.001m 1.0 1.021m 1.0 1.022m {vdd})
rsup sup vdd 10

xdut vdd 0 iin vout davrin_tia
cpd iin 0 9p
cdrv drv iin 1p
vdrv drv 0 dc 0
cl vout 0 2p

.save v(vout) v(xdut.xtia.vref) i(vsup)
.tran 0.1u 3.3m 0 0.2u

.control
run
wrdata startup.dat v(vout) v(xdut.xtia.vref) i(vsup)
.endc
.end
