* lo_en release, read windows and the supply step on lo_core alone
.param release=1.5e-9
.param width_from=3.5e-9
.param width_to=7.5e-9
.param step_at=7.6e-9
.param step_from=8.5e-9
.param step_to=12.9e-9
.param step_size=10e-3
.param phases_stop=13e-9
.param startup_from=2e-9
.param startup_length=2.5e-9
.param startup_runs=8

.include rails.spice
.include lo_drive.spice

* lo_core's own supply, stepped once; the choke stays on the clean chip supply
vcore vcore vdd pwl(0 0 {step_at} 0 {step_at + edge} {step_size})
vbias bias_en 0 {vdd}
vloen lo_en 0 pulse(0 {vdd} {release} {edge} {edge} 1 2)

xlo lo2x_p lo2x_n bias_en lo_en rf bb0 bb90 bb180 bb270 vcore 0 lo_core

* rf node: cac to the lnta drain, choke to the supply, cac's bottom plate on the drain
xcac rf drain cap_cmim w={cac_side} l={cac_side} m={cac_units}
xcac_bottom drain 0 cparasitic c=350f
xld vdd drain coil l={coil_ld} q=10 f=942.5e6
xw_drain drain 0 cparasitic c=30f
xw_rf rf 0 cparasitic c=20f
xw_lo2x_p lo2x_p 0 cparasitic c=30f
xw_lo2x_n lo2x_n 0 cparasitic c=30f

* baseband: the poles into the tia input network with the tia outputs held at vcmo;
* the op-amps only act at baseband, and at the lo rate Cb shunts the nodes
xbb bb0 bb90 bb180 bb270 ti0 ti90 ti180 ti270 0 bbfilter
xw_bb0 bb0 0 cparasitic c=40f
xw_bb90 bb90 0 cparasitic c=40f
xw_bb180 bb180 0 cparasitic c=40f
xw_bb270 bb270 0 cparasitic c=40f
vcmo tia_out 0 0.6
.subckt tia_input in out
xrf in out 0 rppd w=2u l=15.16u m=1 b=0
xcf in out cap_cmim w=57.68u l=57.68u m=4
xrsh in 0 0 rppd w=2u l=7.445u m=1 b=0
xw in 0 cparasitic c=60f
.ends tia_input
xti0 ti0 tia_out tia_input
xti90 ti90 tia_out tia_input
xti180 ti180 tia_out tia_input
xti270 ti270 tia_out tia_input

* switch threshold: a slice of the switch with its source at the baseband level,
* its gate swept in a dc analysis
vsource_vt source_vt 0 0.2
vdrain_vt drain_vt 0 0.25
vgate_vt gate_vt 0 0
xmvt drain_vt gate_vt source_vt 0 sg13_lv_nmos w=8u l=0.13u ng=4 m=1 as=1.74p ad=1.52p ps=11.74u pd=9.52u

.save v(xlo.g0) v(xlo.g90) v(xlo.g180) v(xlo.g270) v(lo2x_p) v(lo_en) v(vcore) i(vcore) v(gate_vt) i(vdrain_vt)
