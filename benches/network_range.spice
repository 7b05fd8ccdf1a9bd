* Second instance of the feedback network with the 1 MOhm range held on, for
* the range's own resistance, read as in network.spice. The range's Miller
* capacitor is tied to nin at both ends, so it carries no current.
.include network.spice
xnrange vdd 0 nin nfb nin nin nin vdd 0 davrin_range
.nodeset v(xnrange.r2m)=0.4 v(xnrange.r2b)=0.5 v(xnrange.rm)=0.5
