Davrin square_range: the 1 MOhm range, 5 kHz triangle on the drive capacitor, 300 nA of light
.include ../spice/davrin_tia.spice
.include nodeset_tia.spice
.include network_range.spice
.nodeset v(xdut.xtia.xrange.r2m)=0.6 v(xdut.xtia.xrange.r2b)=0.6 v(xdut.xtia.xrange.rm)=0.6

vsup sup 0 {vdd}
rsup sup vdd 10

xdut vdd 0 iin vout davrin_tia_1m

* 1 Vpp triangle on 1 pF gives a 20 nA step, first half of each period into iin
cpd iin 0 9p
cdrv drv iin 1p
vdrv drv 0 pwl(0 0 100u 1 200u 0) r=0
ilight iin 0 dc 300n
cl vout 0 2p

.save v(vout) i(vnet)

* The transient's own operating point is the only one: at ss_cold a second
* one fell back on ngspice's transient operating point.
.control
tran 0.1u 1.2m 0 0.2u
wrdata square.dat v(vout) i(vnet)
.endc
.end
