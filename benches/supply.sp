kislo differential output for a 10 MHz supply tone
.include conditions.spice
.include ../spice/kislo_rx.spice
.csparam sup_stop={sup_stop}

* the tone on the chip supply; the bench supply stays clean
.param supply_tone={ripple}

.include rails.spice
.include lo_drive.spice
.include reference.spice
.include enables.spice

* no signal at the port
rsrc rf_in 0 50

xrx rf_in lo2x_p lo2x_n iref bias_en tia_en lo_en bb_ip bb_in bb_qp bb_qn vdd 0 kislo_rx

.include loads.spice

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
