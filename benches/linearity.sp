Davrin linearity: vout against light from dark to beyond full scale
.include ../spice/davrin_tia.spice
.include nodeset_tia.spice

vsup sup 0 {vdd}
rsup sup vdd 10

xdut vdd 0 iin vout davrin_tia

* photodiode model as in the square bench, with the light beside it
cpd iin 0 9p
cdrv drv iin 1p
vdrv drv 0 dc 0
ilight iin 0 dc 0
cl vout 0 2p

* One operating point for each level, each from the nodesets and source
* stepping: a dc sweep failed to continue from its last point and fell back
* to source stepping anyway, which landed on false points in mid-range.
.control
set appendwrite
let levels = vector(33) * 5e-9
let index = 0
while index < length(levels)
  alter ilight dc = levels[index]
  op
  let light = levels[index]
  wrdata linearity.dat light v(vout) v(iin) v(xdut.xtia.vref) i(vsup)
  let index = index + 1
end
.endc
.end
