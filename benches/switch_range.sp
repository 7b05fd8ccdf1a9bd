Davrin switch_range: into the 1 MOhm range and back, with 50 nA of light
.include ../spice/davrin_tia.spice
.include nodeset_tia.spice
.nodeset v(vout)=0.8 v(xdut.xtia.fb)=0.8

vsup sup 0 {vdd}
rsup sup vdd 10

xdut vdd 0 iin vout series_on shunt_on davrin_tia_sw
cpd iin 0 10p
ilight iin 0 dc 50n
cl vout 0 2p

* The controls come from 1.8 V logic through its output resistance, in the
* order that the sequencer gives them: shunt off, a 1 us gap, series on, and
* back with series off first.
vseries series 0 pwl(0 0 201u 0 201.01u {vdd} 601u {vdd} 601.01u 0)
vshunt shunt 0 pwl(0 {vdd} 200u {vdd} 200.01u 0 602u 0 602.01u {vdd})
rseries series series_on 1k
rshunt shunt shunt_on 1k

.save v(vout) v(xdut.xtia.vref) i(vsup)

.control
tran 0.05u 1000u 0 0.1u
wrdata switch.dat v(vout) v(xdut.xtia.vref) i(vsup)
.endc
.end
