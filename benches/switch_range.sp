Davrin switch_range: the sequencer's gate netlist changes the range with 50 nA of light
.include ../spice/davrin_tia.spice
.include nodeset_tia.spice
.nodeset v(vout)=0.8 v(xdut.xtia.fb)=0.8

vsup sup 0 {vdd}
rsup sup vdd 10

xdut vdd 0 iin vout series_on shunt_on davrin_tia_sw
cpd iin 0 10p
ilight iin 0 dc 50n
cl vout 0 2p

* The sequencer is the flow's gate netlist of kit cells, run by Icarus in
* d_cosim with the kit's cell models. Its outputs drive the T-switches through
* 1 kOhm with 2 ns edges.
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/flow/davrin_seq_gates.vvp"]
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
* d_cosim takes the ports in the module's order, which the flow's netlist
* gives alphabetically: clk range rst_n, then ready series_on shunt_on.
alogic [clk range rst_n] [clk_d range_d rst_n_d] to_logic
aseq [clk_d range_d rst_n_d] [ready_d series_d shunt_d] sequencer
aout [ready_d series_d shunt_d] [ready series_drive shunt_drive] to_analog
rseries series_drive series_on 1k
rshunt shunt_drive shunt_on 1k
cready ready 0 20f

* the host: a 1 MHz clock, reset released at 2.3 us, and the range request,
* into the 1 MOhm range at 150.3 us and back at 300.3 us, all with 2 ns edges
* through 100 Ohm
vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_source clk 100
cclk clk 0 0.1p
vrst rst_source 0 pwl(0 0 2.3u 0 2.302u {vdd})
rrst rst_source rst_n 100
crst rst_n 0 0.1p
vrange range_source 0 pwl(0 0 150.3u 0 150.302u {vdd} 300.3u {vdd} 300.302u 0)
rrange range_source range 100
crange range 0 0.1p

.save v(vout) v(xdut.xtia.vref) i(vsup) v(series_on) v(shunt_on) v(ready)

.control
tran 0.05u 450u 0 0.1u
wrdata switch.dat v(vout) v(xdut.xtia.vref) i(vsup) v(series_on) v(shunt_on) v(ready)
.endc
.end
