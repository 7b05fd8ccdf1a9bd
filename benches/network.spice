* Second instance of the feedback network, for its own resistance
* The voltage at its Rc end steps from 0.5 to 0.7 V at 700 us, and the
* resistance is the voltage step over the change of current between the
* settled windows before and after, so that a leakage current puts no offset
* on it. A current drive would settle with Rf Cc, about 225 us.
* davrin_fbnet_ref is the schematic of davrin_fbnet under a name of its own,
* written by make, because an extracted core leaves davrin_fbnet undefined.
.include ../build/subckt/davrin_fbnet_ref.spice
xnet nin nrc 0 nfb nnz n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 davrin_fbnet_ref
vnin nin 0 0.3
vnet nrc 0 pwl(0 0.5 700u 0.5 710u 0.7)

* initial guesses, as in nodeset_tia.spice
.nodeset v(nrc)=0.5 v(nfb)=0.5
.nodeset v(n1)=0.4 v(n2)=0.4 v(n3)=0.4 v(n4)=0.4 v(n5)=0.4
.nodeset v(n6)=0.4 v(n7)=0.4 v(n8)=0.4 v(n9)=0.4 v(n10)=0.4
.nodeset v(n11)=0.4 v(n12)=0.4 v(n13)=0.4 v(n14)=0.4 v(n15)=0.4
