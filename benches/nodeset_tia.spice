* Initial guesses for the operating point. The kit's res_xhigh_po admits false
* solutions hundreds of volts away, which Newton can reach from zero.
.nodeset v(iin)=0.3 v(vout)=0.3 v(xdut.xtia.fb)=0.3
.nodeset v(xdut.xtia.xcore.r1)=0.3 v(xdut.xtia.xcore.r2)=0.3 v(xdut.xtia.xcore.r3)=0.3 v(xdut.xtia.xcore.r4)=0.3 v(xdut.xtia.xcore.r5)=0.3
.nodeset v(xdut.xtia.xcore.r6)=0.3 v(xdut.xtia.xcore.r7)=0.3 v(xdut.xtia.xcore.r8)=0.3 v(xdut.xtia.xcore.r9)=0.3 v(xdut.xtia.xcore.r10)=0.3
.nodeset v(xdut.xtia.xcore.r11)=0.3 v(xdut.xtia.xcore.r12)=0.3 v(xdut.xtia.xcore.r13)=0.3 v(xdut.xtia.xcore.r14)=0.3 v(xdut.xtia.xcore.r15)=0.3
* the input pair's tail, which sits about 1 V above vref with the pair's well on it
.nodeset v(xdut.xtia.xcore.tail)=1.3
