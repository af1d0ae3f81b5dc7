kislo wanted-signal compression under a 20 MHz blocker
.include conditions.spice
.include ../spice/kislo_rx.spice
.param phase=0
.csparam blk_stop={blk_stop}

* gear keeps the trapezoidal wander out; trtol = 20 halves its cost, and the
* wander that it leaves is a few tenths of a millivolt on a 108 mV pair difference
.option trtol=20

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* 2xlo as a sine, squared by the kit buffers
* a pulse source would put four breakpoints in every 2xlo period
vlo lo_clk 0 sin({vdd/2} {vdd/2} {f2lo})
vlob lo_clkb 0 sin({vdd/2} {-vdd/2} {f2lo})
xlodrv lo2x_p lo_clk vbench 0 sg13g2_buf_8
xlodrvb lo2x_n lo_clkb vbench 0 sg13g2_buf_8

* reference current
iiref vbench iref 20u
riref vbench iref 1meg

* enables
vbias bias_en 0 {vdd}
vtia tia_en 0 {vdd}
vloen lo_en 0 pulse(0 {vdd} {tlo} {edge} {edge} 1 2)

* wanted tone at the lo, turned by phase; the blocker ramps to -20 dBm, then to -17 dBm
.param ramp=10e-9
venvelope envelope 0 pwl(0 0 {blk_on20} 0 {blk_on20+ramp} {emf_20dbm} {blk_on17} {emf_20dbm} {blk_on17+ramp} {emf_17dbm})
renvelope envelope 0 1meg
* ngspice puts each braced parameter of a behavioural source in alone, so sums are bracketed outside the braces
brf rf_src 0 v = {emf_wanted} * sin(2 * pi * {flo} * time + {phase} * pi / 180)
+ + v(envelope) * sin(2 * pi * ({flo} + {foffset}) * time)
rsrc rf_src rf_in 50

xrx rf_in lo2x_p lo2x_n iref bias_en tia_en lo_en bb_ip bb_in bb_qp bb_qn vdd 0 kislo_rx

* output loads
cip bb_ip 0 1p
cin bb_in 0 1p
cqp bb_qp 0 1p
cqn bb_qn 0 1p
ri bb_ip bb_in 20k
rq bb_qp bb_qn 20k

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
