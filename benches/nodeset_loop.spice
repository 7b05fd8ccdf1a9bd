* Initial guesses for the operating point. The kit's res_xhigh_po admits false
* solutions hundreds of volts away, which Newton can reach from zero.
.nodeset v(iin)=0.3 v(vout)=0.3 v(rc)=0.3 v(xdut.xcore.xfb.fb)=0.3
.nodeset v(xdut.xcore.xfb.r1)=0.3 v(xdut.xcore.xfb.r2)=0.3 v(xdut.xcore.xfb.r3)=0.3 v(xdut.xcore.xfb.r4)=0.3 v(xdut.xcore.xfb.r5)=0.3
.nodeset v(xdut.xcore.xfb.r6)=0.3 v(xdut.xcore.xfb.r7)=0.3 v(xdut.xcore.xfb.r8)=0.3 v(xdut.xcore.xfb.r9)=0.3 v(xdut.xcore.xfb.r10)=0.3
.nodeset v(xdut.xcore.xfb.r11)=0.3 v(xdut.xcore.xfb.r12)=0.3 v(xdut.xcore.xfb.r13)=0.3 v(xdut.xcore.xfb.r14)=0.3 v(xdut.xcore.xfb.r15)=0.3
