* Stand-in for davrin_range held in the 1 MOhm range: passive elements of known value
.subckt davrin_range vdd vss iin fb vraw out1 vout series_on shunt_on
r2 iin far 1.05e6
c2 iin far 3.4e-12
ron far fb 4e3
cmiller vout out1 3.2e-12
.ends davrin_range
