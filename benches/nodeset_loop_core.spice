* Initial guesses for the operating point of loop_core.sp, on the extracted
* core's flat names. The kit's res_xhigh_po admits false solutions hundreds of
* volts away, which Newton can reach from zero.
.nodeset v(iin)=0.3 v(vout)=0.3 v(rc)=0.3 v(xdut.xcore.xfb_fb)=0.3
.nodeset v(xdut.xcore.xfb_r1)=0.3 v(xdut.xcore.xfb_r2)=0.3 v(xdut.xcore.xfb_r3)=0.3 v(xdut.xcore.xfb_r4)=0.3 v(xdut.xcore.xfb_r5)=0.3
.nodeset v(xdut.xcore.xfb_r6)=0.3 v(xdut.xcore.xfb_r7)=0.3 v(xdut.xcore.xfb_r8)=0.3 v(xdut.xcore.xfb_r9)=0.3 v(xdut.xcore.xfb_r10)=0.3
.nodeset v(xdut.xcore.xfb_r11)=0.3 v(xdut.xcore.xfb_r12)=0.3 v(xdut.xcore.xfb_r13)=0.3 v(xdut.xcore.xfb_r14)=0.3 v(xdut.xcore.xfb_r15)=0.3
