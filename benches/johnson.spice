* Johnson current of a res_xhigh_po of length l (um), w = 0.69 um
* The kit's res_xhigh_po is behavioural and silent in .noise, so its thermal
* noise current is copied from a plain resistor of the same value at the same
* temperature. The plain resistor is shorted by vsense, whose current carries
* its noise and nothing else.
* The body's temperature factor, 1 where ngspice drops the coefficient as the
* kit's model does; the TC runner sets it to the factor that it restores.
.param johnson_tc = 1

.subckt johnson p m l=1
.param weff = {0.69 - 0.056 + 2*sw_polycd}
.param rj = {sw_sky130_fd_pr__res_xhigh_po_rs*(l - 0.0592)/weff*johnson_tc + 2*188.2/(weff + 1.41)*sw_poly_head_res}
rplain n 0 {rj}
vsense n 0 dc 0
fcopy p m vsense 1
.ends johnson
