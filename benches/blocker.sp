kislo wanted-signal compression under a 20 MHz blocker
.include conditions.spice
.include ../spice/kislo_rx.spice
.param phase=0
.csparam blk_stop={blk_stop}

* gear keeps the trapezoidal wander out; trtol = 20 halves its cost, and the
* wander that it leaves is a few tenths of a millivolt on a 108 mV pair difference
.option trtol=20

.include rails.spice
.include lo_drive.spice
.include reference.spice
.include enables.spice

* wanted tone at the lo, turned by phase; the blocker ramps to -20 dBm, then to -17 dBm
.param ramp=10e-9
venvelope envelope 0 pwl(0 0 {blk_on20} 0 {blk_on20+ramp} {emf_20dbm} {blk_on17} {emf_20dbm} {blk_on17+ramp} {emf_17dbm})
renvelope envelope 0 1meg
* ngspice puts each braced parameter of a behavioural source in alone, so sums are bracketed outside the braces
brf rf_src 0 v = {emf_wanted} * sin(2 * pi * {flo} * time + {phase} * pi / 180)
+ + v(envelope) * sin(2 * pi * ({flo} + {foffset}) * time)
rsrc rf_src rf_in 50

xrx rf_in lo2x_p lo2x_n iref bias_en tia_en lo_en bb_ip bb_in bb_qp bb_qn vdd 0 kislo_rx

.include loads.spice

.save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(xrx.drain) v(xrx.xlo.g0)

.control
set wr_vecnames
set wr_singlescale
foreach turn 0 180
  alterparam phase = $turn
  reset
  tran 50p $&blk_stop 0 50p
  let out_i = v(bb_ip) - v(bb_in)
  let out_q = v(bb_qp) - v(bb_qn)
  let drain = v(xrx.drain)
  let gate0 = v(xrx.xlo.g0)
  wrdata blocker_{$turn}.txt out_i out_q drain gate0
  destroy all
end
rusage
.endc
.end
