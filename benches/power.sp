Davrin power: supply current averaged late in a transient
.include ../spice/davrin_tia.spice
.include nodeset_tia.spice

vsup sup 0 {vdd}
rsup sup vdd 10

xdut vdd 0 iin vout davrin_tia
cpd iin 0 9p
cdrv drv iin 1p
vdrv drv 0 dc 0
cl vout 0 2p

.save i(vsup)
.tran 0.5u 20u

.control
run
wrdata power.dat i(vsup)
.endc
.end
