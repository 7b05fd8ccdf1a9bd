* Davrin top level: bias, core (OTA and feedback network), gain stage and output stage

* The top with Rc's driven end brought out as a port of its own. In use rc is
* tied to vout (davrin_tia below); the loop bench breaks the main loop there.
.subckt davrin_tia_rc vdd vss iin vout rc
xbias vdd vss vbp vbn vcp vcn vcl vref davrin_bias
xcore vdd vss iin vref out1 vout rc vbp vcp vcn vcl davrin_core
xgain vdd vss out1 out2 vbn davrin_gain
xout vdd vss out2 vout vbp davrin_out

* Estimated loads of the wires between blocks, which are not drawn. iin lies
* wholly inside the drawn core, whose extraction gives it, so it has none here.
cw_out1 out1 vss 10f
cw_out2 out2 vss 10f
cw_vout vout vss 30f
cw_vref vref vss 20f
cw_vbp vbp vss 20f
cw_vbn vbn vss 20f
cw_vcp vcp vss 15f
cw_vcn vcn vss 15f
cw_vcl vcl vss 10f
.ends davrin_tia_rc

.subckt davrin_tia vdd vss iin vout
xtia vdd vss iin vout vout davrin_tia_rc
.ends davrin_tia
