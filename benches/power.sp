Davrin power: supply current late in a transient from zero supply
.include ../spice/davrin_tia.spice

* Powered up from an all-zero state (uic), so a bias that fails to start
* shows here as a dead state, which the operating-point check refuses.
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 10

xdut vdd 0 iin vout davrin_tia
cpd iin 0 9p
cdrv drv iin 1p
vdrv drv 0 dc 0
cl vout 0 2p

.save i(vsup) v(vout) v(xdut.xtia.vref)
.tran 0.1u 300u 0 0.2u uic

.control
run
wrdata power.dat i(vsup) v(vout) v(xdut.xtia.vref)
.endc
.end
