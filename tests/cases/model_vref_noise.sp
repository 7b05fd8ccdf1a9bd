Verilog-A model with vref noise alone behind its 100 Hz pole, input held
.model vrefonly davrin_tia_model vref=0.3 a0=1e8 f1=0.1 f0=20e6 q=0.8 fz=15e6
+ en_white=0 en_flicker=0 in_white=0 in_flicker=0 vref_white=1e-6 vref_flicker=0 vref_pole=100
+ rf=1e15 rc=1 rz=1e15 cc=1e-15 cw=0 cx=0 cfb=0 cin=0
vsup vdd 0 1.8

* iin held by a source through a large resistor, so the amplifier is open and
* vout carries a0 times vref's noise
nheld iin vout 0 vdd vdd 0 vrefonly
vin src 0 dc 0.3 ac 1
rin src iin 1
.control
noise v(vout) vin dec 10 1 100k
setplot previous
wrdata noise.dat onoise_spectrum
.endc
.end
