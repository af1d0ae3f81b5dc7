kislo conversion gain and 20 MHz rejection
.include conditions.spice
.include ../spice/kislo_rx.spice
.param phase=0
.csparam conv_stop={conv_stop}

* gear from the configuration at trtol = 20, which read the gains within
* 0.19 dB and the rejection 0.21 dB high at fast_hot against gear with
* reltol = 1e-4; trtol = 10 reads within 0.05 dB at 1.2 times the cost, which
* CI's time does not leave
.option trtol=20

.include rails.spice
.include lo_drive.spice
.include reference.spice
.include enables.spice

* wanted tone at the lo and a tone 20 MHz above, both turned by phase
vwanted rf_mid 0 sin(0 {emf_wanted} {flo} 0 0 {phase})
voffset rf_src rf_mid sin(0 {emf_wanted} {flo+foffset} 0 0 {phase})
rsrc rf_src rf_in 50

xrx rf_in lo2x_p lo2x_n iref bias_en tia_en lo_en bb_ip bb_in bb_qp bb_qn vdd 0 kislo_rx

.include loads.spice

.save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) v(rf_src) v(xrx.xlo.g0) i(vdd) i(l.xrx.xin.xld.lcoil)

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
  let lnta_i = i(l.xrx.xin.xld.lcoil)
  wrdata conversion_{$turn}.txt out_i out_q port_v port_i gate0 supply_i lnta_i
  destroy all
end
rusage
.endc
.end
