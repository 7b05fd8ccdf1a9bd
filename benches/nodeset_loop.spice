* Initial guesses for the operating point. The kit's res_xhigh_po admits false
* solutions hundreds of volts away, which Newton can reach from zero.
.nodeset v(iin)=0.3 v(vout)=0.3 v(rc)=0.3 v(xdut.fb)=0.3
.nodeset v(xdut.xcore.r1)=0.3 v(xdut.xcore.r2)=0.3 v(xdut.xcore.r3)=0.3 v(xdut.xcore.r4)=0.3 v(xdut.xcore.r5)=0.3
.nodeset v(xdut.xcore.r6)=0.3 v(xdut.xcore.r7)=0.3 v(xdut.xcore.r8)=0.3 v(xdut.xcore.r9)=0.3 v(xdut.xcore.r10)=0.3
.nodeset v(xdut.xcore.r11)=0.3 v(xdut.xcore.r12)=0.3 v(xdut.xcore.r13)=0.3 v(xdut.xcore.r14)=0.3 v(xdut.xcore.r15)=0.3
* the input pair's tail, which sits about 1 V above vref with the pair's well on it
.nodeset v(xdut.xcore.tail)=1.3
