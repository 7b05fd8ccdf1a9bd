Davrin switch_range: the sequencer's gate netlist changes the range with 50 nA of light
.include ../spice/davrin_tia.spice
.include ../build/flow/davrin_seq.spice
.include nodeset_tia.spice
.nodeset v(vout)=0.8 v(xdut.xtia.fb)=0.8

vsup sup 0 {vdd}
rsup sup vdd 10

xdut vdd 0 iin vout series_on shunt_on davrin_tia_sw
cpd iin 0 10p
ilight iin 0 dc 50n
cl vout 0 2p

* the sequencer from the flow's netlist of kit cells, on the same supply
xseq vdd 0 clk rst_n range ready series_on shunt_on davrin_seq
cready ready 0 20f

* the host: a 1 MHz clock, reset released at 2.3 us, and the range request,
* into the 1 MOhm range at 150.3 us and back at 300.3 us, all with 2 ns edges
* through 100 Ohm
vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 2.3u 0 2.302u {vdd})
rrst rst_source rst_n 100
vrange range_source 0 pwl(0 0 150.3u 0 150.302u {vdd} 300.3u {vdd} 300.302u 0)
rrange range_source range 100

* The flops need the tighter truncation: with the default, steps across a
* clock edge let a flop take the data that its own edge had just launched.
.options trtol=1

.save v(vout) v(xdut.xtia.vref) i(vsup) v(series_on) v(shunt_on) v(ready)

.control
tran 0.05u 450u 0 0.1u
wrdata switch.dat v(vout) v(xdut.xtia.vref) i(vsup) v(series_on) v(shunt_on) v(ready)
.endc
.end
