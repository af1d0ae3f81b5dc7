kislo differential output for a 10 MHz supply tone
.include conditions.spice
.include ../spice/kislo_rx.spice
.csparam sup_stop={sup_stop}

* supply with a 10 mV tone; the bench supply stays clean
vdd vdd 0 dc {vdd} sin({vdd} {ripple} {fsupply})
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

* no signal at the port
rsrc rf_in 0 50

xrx rf_in lo2x_p lo2x_n iref bias_en tia_en lo_en bb_ip bb_in bb_qp bb_qn vdd 0 kislo_rx

* output loads
cip bb_ip 0 1p
cin bb_in 0 1p
cqp bb_qp 0 1p
cqn bb_qn 0 1p
ri bb_ip bb_in 20k
rq bb_qp bb_qn 20k

.save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(vdd)

.control
set wr_vecnames
set wr_singlescale
tran 50p $&sup_stop 0 50p
let out_i = v(bb_ip) - v(bb_in)
let out_q = v(bb_qp) - v(bb_qn)
let supply = v(vdd)
wrdata supply.txt out_i out_q supply
rusage
.endc
.end
