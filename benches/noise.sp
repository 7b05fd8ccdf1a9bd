Davrin noise: input-referred current, 100 Hz to 50 kHz, 10 pF input
.include ../spice/davrin_tia.spice
.include nodeset_tia.spice
.include johnson.spice

vsup sup 0 {vdd}
rsup sup vdd 10

xdut vdd 0 iin vout davrin_tia

* photodiode model, 10 pF in all, driven by a current for the input referral
cpd iin 0 10p
isig 0 iin dc 0 ac 1
cl vout 0 2p

* Johnson current of every res_xhigh_po: added, because the kit's are silent
xj_rf1 iin xdut.xtia.xcore.r1 johnson l=197.4
xj_rf2 xdut.xtia.xcore.r1 xdut.xtia.xcore.r2 johnson l=197.4
xj_rf3 xdut.xtia.xcore.r2 xdut.xtia.xcore.r3 johnson l=197.4
xj_rf4 xdut.xtia.xcore.r3 xdut.xtia.xcore.r4 johnson l=197.4
xj_rf5 xdut.xtia.xcore.r4 xdut.xtia.xcore.r5 johnson l=197.4
xj_rf6 xdut.xtia.xcore.r5 xdut.xtia.xcore.r6 johnson l=197.4
xj_rf7 xdut.xtia.xcore.r6 xdut.xtia.xcore.r7 johnson l=197.4
xj_rf8 xdut.xtia.xcore.r7 xdut.xtia.xcore.r8 johnson l=197.4
xj_rf9 xdut.xtia.xcore.r8 xdut.xtia.xcore.r9 johnson l=197.4
xj_rf10 xdut.xtia.xcore.r9 xdut.xtia.xcore.r10 johnson l=197.4
xj_rf11 xdut.xtia.xcore.r10 xdut.xtia.xcore.r11 johnson l=197.4
xj_rf12 xdut.xtia.xcore.r11 xdut.xtia.xcore.r12 johnson l=197.4
xj_rf13 xdut.xtia.xcore.r12 xdut.xtia.xcore.r13 johnson l=197.4
xj_rf14 xdut.xtia.xcore.r13 xdut.xtia.xcore.r14 johnson l=197.4
xj_rf15 xdut.xtia.xcore.r14 xdut.xtia.xcore.r15 johnson l=197.4
xj_rf16 xdut.xtia.xcore.r15 xdut.xtia.fb johnson l=197.4
xj_rc vout xdut.xtia.fb johnson l=15.4
xj_rz xdut.xtia.fb xdut.xtia.xcore.nz johnson l=31
xj_r2a iin xdut.xtia.xrange.r2m johnson l=166.65
xj_r2b xdut.xtia.xrange.r2m xdut.xtia.xrange.r2b johnson l=166.65
xj_rb xdut.xtia.xbias.nr 0 johnson l=48
xj_rcn xdut.xtia.xbias.ncr 0 johnson l=338
xj_rcp vdd xdut.xtia.xbias.pcr johnson l=160
xj_rv xdut.xtia.vraw 0 johnson l=21.4
xj_rfil xdut.xtia.vraw xdut.xtia.vref johnson l=10350
xj_rcl xdut.xtia.xbias.ncl 0 johnson l=150

* Each analysis starts from the deck afresh (reset), so that its operating point takes
* the same path as op's: from op's solution ngspice can reach a false state of res_xhigh_po.
.control
op
wrdata op.dat i(vsup) v(vout) v(xdut.xtia.vref)
* each generator's own density too, for the breakdown
reset
noise v(vout) isig dec 40 10 1meg 1
setplot previous
set filetype=ascii
write noise.raw
echo "note: in_rms_pa includes the Johnson noise of every res_xhigh_po, added by johnson sources"
.endc
.end
