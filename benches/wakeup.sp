kislo wake-up from power-down with a -20 dBm blocker
.include conditions.spice
.include ../spice/kislo.spice
.csparam wake_stop={wake_stop}

* the sequencer's transistors add no time points but about 70% of the work at
* each, so the sparse matrix goes to klu, about a fifth faster here
.option method=trap trtol=20 klu

.include rails.spice
.include lo_drive.spice
.include refclk.spice
.include reference.spice

* enable through a kit buffer
ven en_src 0 pulse(0 {vdd} {wake_en} {4*edge} {4*edge} 1 2)
xendrv en en_src vbench 0 sg13g2_buf_2

* wanted tone 1 MHz above the lo, blocker on from the start
vwanted rf_a 0 sin(0 {emf_wanted} {flo+fwanted})
vblock rf_src rf_a sin(0 {emf_20dbm} {flo+foffset})
rsrc rf_src rf_in 50

xdut rf_in lo2x_p lo2x_n refclk en iref bb_ip bb_in bb_qp bb_qn ready vdd 0 kislo

.include loads.spice

.save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(en) v(xdut.lo_en)
.save v(xdut.xrx.ti0) v(xdut.xrx.ti90) v(xdut.xrx.ti180) v(xdut.xrx.ti270)
.save v(xdut.xrx.rf) v(xdut.xrx.drain) v(xdut.xrx.vcmo) v(xdut.xrx.gate)

.control
set wr_vecnames
set wr_singlescale
tran 50p $&wake_stop 0 50p
let out_i = v(bb_ip) - v(bb_in)
let out_q = v(bb_qp) - v(bb_qn)
let cm_out_i = (v(bb_ip) + v(bb_in)) / 2
let cm_out_q = (v(bb_qp) + v(bb_qn)) / 2
let cm_in_i = (v(xdut.xrx.ti0) + v(xdut.xrx.ti180)) / 2
let cm_in_q = (v(xdut.xrx.ti90) + v(xdut.xrx.ti270)) / 2
let rf = v(xdut.xrx.rf)
let vcmo = v(xdut.xrx.vcmo)
let lnta_gate = v(xdut.xrx.gate)
let drain = v(xdut.xrx.drain)
let enable = v(en)
let lo_enable = v(xdut.lo_en)
wrdata wakeup.txt out_i out_q cm_out_i cm_out_q cm_in_i cm_in_q rf vcmo lnta_gate drain enable lo_enable
rusage
.endc
.end
