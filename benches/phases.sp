kislo lo_core phases, edges and supply response, lo_core alone with its chain loads
.include conditions.spice
.include ../spice/kislo_rx.spice
.include lo_core_loads.spice
.csparam phases_stop={phases_stop}
.csparam gate_top={1.5 * vdd}

.option method=gear reltol=1e-4

.control
set wr_vecnames
set wr_singlescale
dc vgate_vt 0 $&gate_top 2m
let gate = v(gate_vt)
let drain = -i(vdrain_vt)
wrdata threshold.txt gate drain
destroy all

tran 1p $&phases_stop 0 2p
let g0 = v(xlo.g0)
let g90 = v(xlo.g90)
let g180 = v(xlo.g180)
let g270 = v(xlo.g270)
let reference = v(lo2x_p)
let supply_v = v(vcore)
let supply_i = i(vcore)
wrdata phases.txt g0 g90 g180 g270 reference supply_v supply_i
rusage
.endc
.end
