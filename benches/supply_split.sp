kislo differential output for a 10 MHz tone on lo_core's supply alone
.include conditions.spice
.include ../spice/kislo_rx.spice
.csparam sup_stop={sup_stop}

* the chip supply stays clean; lo_core gets its own supply with the tone
.include rails.spice
.include lo_drive.spice
.include reference.spice
.include enables.spice
vcore vdd_core 0 dc {vdd} sin({vdd} {ripple} {fsupply})

* no signal at the port
rsrc rf_in 0 50

* kislo_rx, with lo_core's supply pin taken apart
xin rf_in rf gate drain ib_lnta bias_en vdd 0 lnta_input
xlo lo2x_p lo2x_n bias_en lo_en rf bb0 bb90 bb180 bb270 vdd_core 0 lo_core
xbb bb0 bb90 bb180 bb270 ti0 ti90 ti180 ti270 0 bbfilter
xtia_i ti0 ti180 bb_ip bb_in vcmo ib_tia_i tia_en vdd 0 tia
xtia_q ti90 ti270 bb_qp bb_qn vcmo ib_tia_q tia_en vdd 0 tia
xbias iref bias_en vcmo ib_lnta ib_tia_i ib_tia_q vdd 0 bias

* wire loads as in kislo_rx
xw_bb0 bb0 0 cparasitic c=40f
xw_bb90 bb90 0 cparasitic c=40f
xw_bb180 bb180 0 cparasitic c=40f
xw_bb270 bb270 0 cparasitic c=40f
xw_ti0 ti0 0 cparasitic c=60f
xw_ti90 ti90 0 cparasitic c=60f
xw_ti180 ti180 0 cparasitic c=60f
xw_ti270 ti270 0 cparasitic c=60f
xw_ip bb_ip 0 cparasitic c=80f
xw_in bb_in 0 cparasitic c=80f
xw_qp bb_qp 0 cparasitic c=80f
xw_qn bb_qn 0 cparasitic c=80f
xw_vcmo vcmo 0 cparasitic c=150f
xw_ib_lnta ib_lnta 0 cparasitic c=50f
xw_ib_tia_i ib_tia_i 0 cparasitic c=100f
xw_ib_tia_q ib_tia_q 0 cparasitic c=100f
xw_lo2x_p lo2x_p 0 cparasitic c=30f
xw_lo2x_n lo2x_n 0 cparasitic c=30f

.include loads.spice

.save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(vdd_core)

.control
set wr_vecnames
set wr_singlescale
tran 50p $&sup_stop 0 50p
let out_i = v(bb_ip) - v(bb_in)
let out_q = v(bb_qp) - v(bb_qn)
let supply = v(vdd_core)
wrdata supply_split.txt out_i out_q supply
rusage
.endc
.end
