Davrin loop: Tian's double injection in series with Rc at its vout end
.include ../build/subckt/davrin_bias.spice
.include ../build/subckt/davrin_gain.spice
.include ../build/subckt/davrin_out.spice
.include ../build/subckt/davrin_range.spice
.include ../spice/davrin_tia.spice
.include nodeset_loop.spice
.param cin=10p

vsup sup 0 {vdd}
rsup sup vdd 10

xdut vdd 0 iin vout rc 0 vdd davrin_tia_rc

* The probe breaks only the main loop, so the Miller loops around the
* output stage stay closed.
vprobe rc vout dc 0 ac 1
iprobe 0 rc dc 0 ac 0

* photodiode model of {cin}; the drive capacitor's source is at ground here
cpd iin 0 {cin}
cl vout 0 2p

* Each analysis starts from the deck afresh (reset), so that its operating point takes
* the same path as op's: from op's solution ngspice can reach a false state of res_xhigh_po.
.control
op
wrdata op.dat i(vsup) v(vout) v(xdut.vref)

* voltage injection
reset
ac dec 40 0.1 100meg
wrdata loop1.dat v(vout) v(rc) v(xdut.fb)

* current injection
reset
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 0.1 100meg
wrdata loop2.dat i(vprobe)
.endc
.end
