kislo lo_core start-up, lo_en released at points over one 2xlo period
.include conditions.spice
.include ../spice/kislo_rx.spice
.include lo_core_loads.spice
.csparam startup_from={startup_from}
.csparam startup_length={startup_length}
.csparam startup_runs={startup_runs}
.csparam f2lo={f2lo}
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

setplot const
let run = 0
while run < startup_runs
  let moment = startup_from + run / (f2lo * startup_runs)
  let stop = moment + startup_length
  alterparam release = $&moment
  reset
  tran 1p $&stop 0 2p
  let g0 = v(xlo.g0)
  let g90 = v(xlo.g90)
  let g180 = v(xlo.g180)
  let g270 = v(xlo.g270)
  let enable = v(lo_en)
  wrdata startup_{$&run}.txt g0 g90 g180 g270 enable
  setplot const
  let run = run + 1
end
rusage
.endc
.end
