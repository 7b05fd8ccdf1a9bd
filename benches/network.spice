* Second instance of the feedback network, for its own resistance
* The resistance is the slope between 20 and 40 nA (inet is altered in the
* deck's control section), because the leakage of Rf's well puts an offset on
* a single reading.
xnet nin nrc 0 davrin_fbnet
vnin nin 0 0.3
inet 0 nrc 20n

* initial guesses, as in nodeset_tia.spice
.nodeset v(nrc)=0.5 v(xnet.fb)=0.5
.nodeset v(xnet.r1)=0.4 v(xnet.r2)=0.4 v(xnet.r3)=0.4 v(xnet.r4)=0.4 v(xnet.r5)=0.4
.nodeset v(xnet.r6)=0.4 v(xnet.r7)=0.4 v(xnet.r8)=0.4 v(xnet.r9)=0.4 v(xnet.r10)=0.4
.nodeset v(xnet.r11)=0.4 v(xnet.r12)=0.4 v(xnet.r13)=0.4 v(xnet.r14)=0.4 v(xnet.r15)=0.4
