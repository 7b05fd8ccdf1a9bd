Range sequencer in Icarus against the Verilog-A model: vout after range changes

* d_cosim runs davrin_seq.vvp (compiled from rtl/davrin_seq.sv) and ngspice
* loads davrin_tia.osdi; both are placed in the run folder by benches/logic.py.

.model sequencer d_cosim simulation="ivlng" sim_args=["davrin_seq.vvp"]
.model to_logic adc_bridge in_low=0.9 in_high=0.9
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=2n t_fall=2n

* supply through its source resistance
vsupply supply 0 1.8
rsupply supply vdd 1

* host clock, reset and request, each with real edges through 100 Ohm
vclk clk_source 0 pulse(0 1.8 0.5u 5n 5n 495n 1u)
rclk clk_source clk 100
cclk clk 0 0.1p
vrst rst_source 0 pwl(0 0 2.3u 0 2.305u 1.8)
rrst rst_source rst_n 100
crst rst_n 0 0.1p
vrange range_source 0 pwl(0 0 250.3u 0 250.305u 1.8 550.3u 1.8 550.305u 0)
rrange range_source range 100
crange range 0 0.1p

* the sequencer
alogic [clk rst_n range] [clk_d rst_n_d range_d] to_logic
aseq [clk_d rst_n_d range_d] [ready_d series_on_d shunt_on_d] sequencer
aout [ready_d series_on_d shunt_on_d] [ready series_on_drv shunt_on_drv] to_analog
rseries series_on_drv series_on 1k
cseries series_on 0 0.1p
rshunt shunt_on_drv shunt_on 1k
cshunt shunt_on 0 0.1p
cready ready 0 0.1p

* photodiode of 10 pF, 1 pF of it the drive capacitor, and 50 nA of light from 100 us
cpd iin 0 9p
cdrive iin drive 1p
vdrive drive 0 0
ilight iin 0 pwl(0 0 100u 0 101u 50n)

ntia iin vout series_on shunt_on vdd 0 tia
.model tia davrin_tia_model
cload vout 0 2p

.control
set num_threads=1
pre_osdi davrin_tia.osdi
tran 20n 850u 0 100n
wrdata logic_model.dat v(vout) v(ready) v(series_on) v(shunt_on) v(range)
.endc
.end
