Davrin ac_range: transimpedance of the 1 MOhm range behind the 10 pF photodiode model
.include ../spice/davrin_tia.spice
.include nodeset_tia.spice
.nodeset v(xdut.xtia.xrange.r2m)=0.3 v(xdut.xtia.xrange.r2b)=0.3 v(xdut.xtia.xrange.rm)=0.3
.nodeset v(xdut.xtia.out1)=0.85 v(xdut.xtia.xrange.ma)=0.85 v(xdut.xtia.xrange.mm)=0.85
.nodeset v(xdut.xtia.xrange.series_off)=0 v(xdut.xtia.out2)=0.3

* supply through its source resistance
vsup sup 0 {vdd}
rsup sup vdd 10

xdut vdd 0 iin vout davrin_tia_1m

* photodiode model: 9 pF junction plus the 1 pF drive capacitor
cpd iin 0 9p
cdrv drv iin 1p
vdrv drv 0 dc 0 ac 1
cl vout 0 2p

* Each analysis starts from the deck afresh (reset), so that its operating point takes
* the same path as op's: from op's solution ngspice can reach a false state of res_xhigh_po.
.control
op
wrdata op.dat i(vsup) v(vout) v(xdut.xtia.vref)
reset
ac dec 40 10 10meg
* the drive current is j w 1 pF times the source
let zt = v(vout)/(j(2*pi*frequency)*1e-12)
wrdata ac.dat zt
.endc
.end
