Known loop for the double-injection probe: two poles, driver and load resistances
.param a0=1000 p1=1k p2=1meg r1=1k r2=1k

* load side: the loop input sees r2
rload b 0 {r2}

* two buffered poles, then an inverting gain
esense n1 0 b 0 1
rp1 n1 n2 1k
cp1 n2 0 {1/(6.283185307179586*1k*p1)}
ebuf n3 0 n2 0 1
rp2 n3 n4 1k
cp2 n4 0 {1/(6.283185307179586*1k*p2)}
egain d 0 n4 0 {-a0}

* driver output resistance, then the probe
rdrive d a {r1}
vprobe b a dc 0 ac 1
iprobe 0 b dc 0 ac 0

.control
ac dec 40 1 100meg
wrdata loop1.dat v(a) v(b) v(b)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1 100meg
wrdata loop2.dat i(vprobe)
.endc
.end
