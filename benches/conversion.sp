kislo conversion gain and 20 MHz rejection
.include conditions.spice
.include ../spice/kislo_rx.spice
.param phase=0
.csparam conv_stop={conv_stop}

* trapezoidal with trtol = 20 halves the cost; at typ it read the conversion gain
* 0.5 dB and the rejection 0.5 dB below gear with reltol = 1e-4
.option method=trap trtol=20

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

* wanted tone at the lo and a tone 20 MHz above, both turned by phase
vwanted rf_mid 0 sin(0 {emf_wanted} {flo} 0 0 {phase})
voffset rf_src rf_mid sin(0 {emf_wanted} {flo+foffset} 0 0 {phase})
rsrc rf_src rf_in 50

xrx rf_in lo2x_p lo2x_n iref bias_en tia_en lo_en bb_ip bb_in bb_qp bb_qn vdd 0 kislo_rx

* output loads
cip bb_ip 0 1p
cin bb_in 0 1p
cqp bb_qp 0 1p
cqn bb_qn 0 1p
ri bb_ip bb_in 20k
rq bb_qp bb_qn 20k

.save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) v(rf_src) v(xrx.xlo.g0) i(vdd)

.control
set wr_vecnames
set wr_singlescale
foreach turn 0 180 90
  alterparam phase = $turn
  reset
  tran 50p $&conv_stop 0 50p
  let out_i = v(bb_ip) - v(bb_in)
  let out_q = v(bb_qp) - v(bb_qn)
  let port_v = v(rf_in)
  let port_i = (v(rf_src) - v(rf_in)) / 50
  let gate0 = v(xrx.xlo.g0)
  let supply_i = -i(vdd)
  wrdata conversion_{$turn}.txt out_i out_q port_v port_i gate0 supply_i
  destroy all
end
rusage
.endc
.end
