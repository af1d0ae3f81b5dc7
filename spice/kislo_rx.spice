* kislo_rx: analog chain without the sequencer
.include coils.spice

* input match, choke and coupling
.param coil_lg=17.2n coil_ls=1.6n coil_ld=40n
.param cdc_side=115e-6 cac_side=70e-6 cac_units=4

* lnta with its match, choke and coupling capacitor, as the chain and the noise bench use it
* gate and drain are ports only so that benches can probe them by their chain names
.subckt lnta_input rf_in rf gate drain ib_lnta bias_en vdd vss

* input match
xcdc rf_in lg_in cap_cmim w={cdc_side} l={cdc_side} m=1
xlg lg_in gate coil l={coil_lg} q=10 f=942.5e6
xls source vss coil l={coil_ls} q=10 f=942.5e6
xlnta gate source drain ib_lnta bias_en vdd vss lnta

* choke, no tank capacitance
xld vdd drain coil l={coil_ld} q=10 f=942.5e6

* rf node
* the bottom plate faces the drain, so its parasitic lands on the choke and not on the mixer
* the plate-to-substrate estimate is the kit's rf mim figure, about 1.2% of the value
xcac rf drain cap_cmim w={cac_side} l={cac_side} m={cac_units}
xcac_bottom drain vss cparasitic c=350f

* wire loads
xw_gate gate vss cparasitic c=20f
xw_drain drain vss cparasitic c=30f
xw_rf rf vss cparasitic c=20f
.ends lnta_input

.subckt kislo_rx rf_in lo2x_p lo2x_n iref bias_en tia_en lo_en bb_ip bb_in bb_qp bb_qn vdd vss

* lnta
xin rf_in rf gate drain ib_lnta bias_en vdd vss lnta_input

* mixer and clock generator
xlo lo2x_p lo2x_n bias_en lo_en rf bb0 bb90 bb180 bb270 vdd vss lo_core

* baseband poles and tias
xbb bb0 bb90 bb180 bb270 ti0 ti90 ti180 ti270 vss bbfilter
xtia_i ti0 ti180 bb_ip bb_in vcmo ib_tia_i tia_en vdd vss tia
xtia_q ti90 ti270 bb_qp bb_qn vcmo ib_tia_q tia_en vdd vss tia

xbias iref bias_en vcmo ib_lnta ib_tia_i ib_tia_q vdd vss bias

* wire loads
xw_bb0 bb0 vss cparasitic c=40f
xw_bb90 bb90 vss cparasitic c=40f
xw_bb180 bb180 vss cparasitic c=40f
xw_bb270 bb270 vss cparasitic c=40f
xw_ti0 ti0 vss cparasitic c=60f
xw_ti90 ti90 vss cparasitic c=60f
xw_ti180 ti180 vss cparasitic c=60f
xw_ti270 ti270 vss cparasitic c=60f
xw_ip bb_ip vss cparasitic c=80f
xw_in bb_in vss cparasitic c=80f
xw_qp bb_qp vss cparasitic c=80f
xw_qn bb_qn vss cparasitic c=80f
xw_vcmo vcmo vss cparasitic c=150f
xw_ib_lnta ib_lnta vss cparasitic c=50f
xw_ib_tia_i ib_tia_i vss cparasitic c=100f
xw_ib_tia_q ib_tia_q vss cparasitic c=100f
xw_lo2x_p lo2x_p vss cparasitic c=30f
xw_lo2x_n lo2x_n vss cparasitic c=30f
.ends kislo_rx
