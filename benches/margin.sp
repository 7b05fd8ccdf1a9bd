Davrin margin: dark, a slow ramp of light through the top of the range, then a 1 uA overload
.include ../spice/davrin_tia.spice
.include nodeset_tia.spice
.param cin=10p

vsup sup 0 {vdd}
rsup sup vdd 10

xdut vdd 0 iin vout davrin_tia

* photodiode as in the overload bench, junction included
xpd 0 iin sky130_fd_pr__photodiode area=2000 perim=180
cpd iin 0 {cin-1p}
cdrv drv iin 1p
vdrv drv 0 dc 0
cl vout 0 2p

* Dark to 300 us, then 0.125 nA/us, which takes vout through 1.45 V between
* 89 and 147 nA at the three corners, and 1 uA from 2.4 ms. The clamp settles in
* about 20 us, and the run goes on for 200 us.
ilight iin 0 pwl(0 0 300u 0 2.3m 250n 2.4m 250n 2.4001m 1u)

* benches/margin.py adds the .save lines of the devices it measures
.save v(vout) v(iin) v(xdut.xtia.vref) v(xdut.xtia.out1) v(xdut.xtia.out2) i(vsup) @ilight[current]
.tran 0.5u 2.6m 0 1u

.control
set filetype=ascii
run
write margin.raw
.endc
.end
