Davrin psrr: supply ripple to vout and the transimpedance, either range, 10 pF input
.include ../spice/davrin_tia.spice
.include nodeset_tia.spice
.nodeset v(xdut.xtia.xrange.r2m)=0.3 v(xdut.xtia.xrange.r2b)=0.3 v(xdut.xtia.xrange.rm)=0.3
.nodeset v(xdut.xtia.out1)=0.85 v(xdut.xtia.xrange.ma)=0.85 v(xdut.xtia.xrange.mm)=0.85
.nodeset v(xdut.xtia.xrange.series_off)={vdd*(1-range1m)} v(xdut.xtia.out2)=0.3
.param cin=10p range1m=0

* the supply's ripple through its source resistance
vsup sup 0 dc {vdd} ac 1
rsup sup vdd 10

xdut vdd 0 iin vout series_on shunt_on davrin_tia_sw
* range1m = 1 holds the 1 MOhm range on. The controls come from logic on the
* same supply, through its output resistance, so they carry its ripple too.
eseries series 0 vdd 0 {range1m}
eshunt shunt 0 vdd 0 {1 - range1m}
rseries series series_on 1k
rshunt shunt shunt_on 1k

* photodiode with its anode on vss, and a light source for the transimpedance
cpd iin 0 {cin}
ilight 0 iin dc 0 ac 0
cl vout 0 2p

* Each analysis starts from the deck afresh (reset), so that its operating point takes
* the same path as op's: from op's solution ngspice can reach a false state of res_xhigh_po.
.control
op
wrdata op.dat i(vsup) v(vout) v(xdut.xtia.vref)

* supply to vout
reset
ac dec 40 100 1meg
let ripple = v(vout)
* light to vout, for the input-referred current
reset
alter @vsup[acmag]=0
alter @ilight[acmag]=1
ac dec 40 100 1meg
let zt = v(vout)
wrdata psrr.dat ac1.ripple zt
.endc
.end
