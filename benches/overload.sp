Davrin overload: 1 uA of light for 200 us, photodiode junction modelled
.include ../spice/davrin_tia.spice
.include nodeset_tia.spice
.param cin=10p

vsup sup 0 {vdd}
rsup sup vdd 10

xdut vdd 0 iin vout davrin_tia

* photodiode: the kit's n-well junction for forward conduction, the rest of {cin} as capacitors
xpd 0 iin sky130_fd_pr__photodiode area=2000 perim=180
cpd iin 0 {cin-1p}
cdrv drv iin 1p
vdrv drv 0 dc 0
ilight iin 0 pulse(0 1u 100u 100n 100n 200u 1)
cl vout 0 2p

* A 0.2 us step rang at 330 kHz after the release, which a 0.05 us step does not.
.save v(vout) v(iin) v(xdut.xtia.vref)
.tran 0.05u 700u 0 0.05u

.control
run
wrdata overload.dat v(vout) v(iin) v(xdut.xtia.vref)
.endc
.end
