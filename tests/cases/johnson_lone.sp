Johnson source across a lone res_xhigh_po
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" SECTION
.include ../../benches/johnson.spice
.temp 27

xres p 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=197.4
xj p 0 johnson l=197.4
isig 0 p dc 1u ac 1

.control
op
let rdc = v(p)/1e-6
wrdata rdc.dat rdc
noise v(p) isig dec 5 100 100k
setplot previous
wrdata noise.dat onoise_spectrum
.endc
.end
