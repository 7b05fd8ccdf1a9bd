Davrin linearity_range: vout against light in the 1 MOhm range, from dark to beyond full scale
.include ../spice/davrin_tia.spice
.include nodeset_tia.spice
.nodeset v(xdut.xtia.xrange.r2m)=0.3 v(xdut.xtia.xrange.r2b)=0.3 v(xdut.xtia.xrange.rm)=0.3
.nodeset v(xdut.xtia.out1)=0.85 v(xdut.xtia.xrange.ma)=0.85 v(xdut.xtia.xrange.mm)=0.85
.nodeset v(xdut.xtia.xrange.series_off)=0 v(xdut.xtia.out2)=0.3

vsup sup 0 {vdd}
rsup sup vdd 10

xdut vdd 0 iin vout davrin_tia_1m

* photodiode model as in the square bench, with the light beside it
cpd iin 0 9p
cdrv drv iin 1p
vdrv drv 0 dc 0
cl vout 0 2p

* A slow ramp of light from the operating point in the dark. vout lags it by
* the loop's delay, which shifts the curve along the light axis and leaves both
* slopes as they are. Separate operating points for each level fell back on
* ngspice's transient operating point at ss_cold and returned states that
* solve nothing, with vout on its rail.
ilight iin 0 pwl(0 0 2m 2u)

.save v(vout) v(iin) v(xdut.xtia.vref) i(vsup) @ilight[current]
.tran 0.5u 2m 0 1u

.control
run
wrdata linearity.dat @ilight[current] v(vout) v(iin) v(xdut.xtia.vref) i(vsup)
.endc
.end
