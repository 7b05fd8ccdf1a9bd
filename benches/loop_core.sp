Davrin loop on the drawn core: the loop bench with davrin_core extracted and the other blocks as schematics
.include ../build/subckt/davrin_bias.spice
.include ../build/subckt/davrin_gain.spice
.include ../build/subckt/davrin_out.spice
.include ../spice/davrin_tia.spice
.param cin=10p

vsup sup 0 {vdd}
rsup sup vdd 10

xdut vdd 0 iin vout rc davrin_tia_rc

* Probe as in loop.sp. The extracted core names its inner nets flat, so fb is
* xcore.xfb_fb here. No initial guesses: on the extracted core at ff_hot they
* drove a segment of Rf out of its model's range during source stepping.
vprobe rc vout dc 0 ac 1
iprobe 0 rc dc 0 ac 0

cpd iin 0 {cin}
cl vout 0 2p

.control
op
wrdata op.dat i(vsup) v(vout) v(xdut.vref)

ac dec 40 0.1 100meg
wrdata loop1.dat v(vout) v(rc) v(xdut.xcore.fb)

alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 0.1 100meg
wrdata loop2.dat i(vprobe)
.endc
.end
