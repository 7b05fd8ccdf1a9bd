Verilog-A model with known parameters: open loop, closed loop at 10 pF, and noise
.model known davrin_tia_model vref=0.3 a0=1e8 f1=0.1 f0=20e6 q=0.8 fz=15e6 cin=2e-12
+ rf=10e6 cw=0.3e-12 cx=0.3e-12 rc=50e3 rz=100e3 cc=22e-12 cfb=0.5e-12
+ en_white=0 en_flicker=0 in_white=0 in_flicker=0 vref_white=0 vref_flicker=0
.temp 85
vsup vdd 0 1.8

* open loop: iin driven, vout read
nopen iopen vopen 0 vdd vdd 0 known
vopen_in iopen 0 dc 0.3 ac 1

* closed loop: the ac bench's drive
nac iin vout 0 vdd vdd 0 known
cpd iin 0 9p
cdrv drv iin 1p
vdrv drv 0 dc 0 ac 1
cl vout 0 2p

* noise with only the resistors' Johnson current
nnoise inoise voutnoise 0 vdd vdd 0 known
cpdn inoise 0 10p
isig 0 inoise dc 0 ac 1

* 100 nA of light in each range, and in the gap between them
nlow ilow vlow 0 vdd vdd 0 known
ilow ilow 0 dc 100n
nhigh ihigh vhigh vdd 0 vdd 0 known
ihigh ihigh 0 dc 100n
ngap igap vgap 0 0 vdd 0 known
igap igap 0 dc 100n

.control
op
wrdata op.dat v(vout) v(iin)
wrdata ranges.dat v(vlow) v(vhigh) v(vgap)
ac dec 10 10 10meg
wrdata open.dat v(vopen)
let zt = v(vout)/(j(2*pi*frequency)*1e-12)
wrdata closed.dat zt
noise v(voutnoise) isig dec 10 10 1meg
setplot previous
wrdata noise.dat inoise_spectrum
.endc
.end
