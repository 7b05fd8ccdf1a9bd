* Davrin top level: bias, core (OTA and feedback network), 1 MOhm range, gain stage and output stage

* The top with Rc's driven end and the range's controls brought out as ports.
* In use rc is tied to vout; the loop benches break the main loop there.
.subckt davrin_tia_rc vdd vss iin vout rc series_on shunt_on
xbias vdd vss vbp vbn vcp vcn vcl vref vraw davrin_bias
xcore vdd vss iin vref out1 vout rc fb vbp vcp vcn vcl davrin_core
xrange vdd vss iin fb vraw out1 vout series_on shunt_on davrin_range
xgain vdd vss out1 out2 vbn davrin_gain
xout vdd vss out2 vout vbp davrin_out

* Estimated loads of the wires between blocks, which are not drawn. iin and fb
* run from the drawn core's pins to the range, which sits beside it.
cw_iin iin vss 10f
cw_fb fb vss 10f
cw_out1 out1 vss 15f
cw_out2 out2 vss 10f
cw_vout vout vss 35f
cw_vref vref vss 25f
cw_vraw vraw vss 15f
cw_vbp vbp vss 20f
cw_vbn vbn vss 20f
cw_vcp vcp vss 15f
cw_vcn vcn vss 15f
cw_vcl vcl vss 10f
cw_series series_on vss 10f
cw_shunt shunt_on vss 10f
.ends davrin_tia_rc

* the 10 MOhm range
.subckt davrin_tia vdd vss iin vout
xtia vdd vss iin vout vout vss vdd davrin_tia_rc
.ends davrin_tia

* the 1 MOhm range, held on
.subckt davrin_tia_1m vdd vss iin vout
xtia vdd vss iin vout vout vdd vss davrin_tia_rc
.ends davrin_tia_1m

* either range, for benches that switch it
.subckt davrin_tia_sw vdd vss iin vout series_on shunt_on
xtia vdd vss iin vout vout series_on shunt_on davrin_tia_rc
.ends davrin_tia_sw
