The 1 MOhm range alone, on and off
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../../build/subckt/davrin_range.spice
.temp 27
.param vdd=1.8 series=1.8 shunt=0

vdd vdd 0 {vdd}
viin iin 0 0.3
vref vref 0 0.3
vfb fb 0 0.8
vout vout 0 dc 0.3 ac 1
vout1 out1 0 0.9
vseries series_on 0 {series}
vshunt shunt_on 0 {shunt}
xr vdd 0 iin fb vref out1 vout series_on shunt_on davrin_range

.control
* on: the range's resistance from fb to iin, and the Miller capacitance at 100 kHz
op
let ron = (v(fb) - v(iin))/(-i(vfb))
wrdata on_dc.dat ron
ac lin 1 100k 100k
let cm = abs(i(vout1))/(2*pi*100e3)
wrdata on_ac.dat cm

* off: fb at the top of the range
alterparam series=0
alterparam shunt=1.8
reset
alter vfb dc=1.45
op
let leak_fb = -i(vfb)
let leak_iin = -i(viin)
let float = v(xr.r2b) - v(iin)
wrdata off_dc.dat leak_fb leak_iin float
ac lin 1 100k 100k
let cm = abs(i(vout1))/(2*pi*100e3)
wrdata off_ac.dat cm
.endc
.end
