Davrin ota: open-loop transconductance and unity-gain frequency of the OTA
* Two copies of the core share the bias. In copy a, out1 is held by a source,
* whose current gives the transconductance. In copy b, out1 is held at DC only,
* through a large inductor, and carries Cm1 to vref, so its gain falls through
* unity at the OTA's own ft. The input drives both ends of the feedback network,
* so no current flows in Rf.

vsup sup 0 {vdd}
rsup sup vdd 10

xbias vdd 0 vbp vbn vcp vcn vcl vref vraw davrin_bias
vin in vref dc 0 ac 1

xa vdd 0 in vref out1a vref in fba vbp vcp vcn vcl davrin_core
vholda out1a 0 dc 0.6

xb vdd 0 in vref out1b vref in fbb vbp vcp vcn vcl davrin_core
lservo out1b hold 1meg
vholdb hold 0 dc 0.6

.control
ac dec 40 1k 1g
wrdata ota.dat i(vholda) v(out1b)
.endc
.end
