kislo wanted-signal compression under a 20 MHz blocker
.include conditions.spice
.include ../spice/kislo_rx.spice
.param phase=0 level=0
.param emf_blocker={level == 0 ? 0 : emf_20dbm}
.csparam blk_stop={blk_stop}

* trtol = 20 reads the -20 dBm compression 0.33 dB low at typ against gear with
* reltol = 1e-4, which costs five times as much; gear at the default tolerances
* agrees within 0.03 dB but would not leave this bench inside CI's time
.option trtol=20

.include rails.spice
.include lo_drive.spice
.include reference.spice
.include enables.spice

* wanted tone at the lo, turned by phase, and the -20 dBm blocker 20 MHz above
* each level runs the same timeline from t = 0, so the poles settle alike in every run
vwanted rf_mid 0 sin(0 {emf_wanted} {flo} 0 0 {phase})
vblocker rf_src rf_mid sin(0 {emf_blocker} {flo+foffset})
rsrc rf_src rf_in 50

xrx rf_in lo2x_p lo2x_n iref bias_en tia_en lo_en bb_ip bb_in bb_qp bb_qn vdd 0 kislo_rx

.include loads.spice

.save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(xrx.drain) v(xrx.xlo.g0)

.control
set wr_vecnames
set wr_singlescale
foreach step 0 1
  foreach turn 0 180
    alterparam level = $step
    alterparam phase = $turn
    reset
    tran 50p $&blk_stop 0 50p
    let out_i = v(bb_ip) - v(bb_in)
    let out_q = v(bb_qp) - v(bb_qn)
    let drain = v(xrx.drain)
    let gate0 = v(xrx.xlo.g0)
    wrdata blocker_{$step}_{$turn}.txt out_i out_q drain gate0
    destroy all
  end
end
rusage
.endc
.end
