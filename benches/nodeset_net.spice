* Initial guesses for the operating point. The kit's res_xhigh_po admits false
* solutions hundreds of volts away, which Newton can reach from zero.
.nodeset v(nrc)=0.5 v(xnet.fb)=0.5
.nodeset v(xnet.r1)=0.4 v(xnet.r2)=0.4 v(xnet.r3)=0.4 v(xnet.r4)=0.4 v(xnet.r5)=0.4
.nodeset v(xnet.r6)=0.4 v(xnet.r7)=0.4 v(xnet.r8)=0.4 v(xnet.r9)=0.4 v(xnet.r10)=0.4
.nodeset v(xnet.r11)=0.4 v(xnet.r12)=0.4 v(xnet.r13)=0.4 v(xnet.r14)=0.4 v(xnet.r15)=0.4
