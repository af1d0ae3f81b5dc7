kislo power-down current with the lo and reference clock running
.include conditions.spice
.include ../spice/kislo.spice
.csparam pd_stop={pd_stop}

* trapezoidal with trtol = 20 halves the cost; the currents are averages
.option method=trap trtol=20

.include rails.spice
.include lo_drive.spice
.include refclk.spice
.include reference.spice

* enable through a kit buffer
ven en_src 0 0
xendrv en en_src vbench 0 sg13g2_buf_2

rsrc rf_in 0 50

xdut rf_in lo2x_p lo2x_n refclk en iref bb_ip bb_in bb_qp bb_qn ready vdd 0 kislo

.include loads.spice

* each block again on a supply of its own, in the same power-down state, for its share
vdd_bias vdd_bias 0 {vdd}
vdd_lnta vdd_lnta 0 {vdd}
vdd_lo vdd_lo 0 {vdd}
vdd_tia vdd_tia 0 {vdd}
iiref_alone vbench iref_alone 20u
riref_alone vbench iref_alone 1meg
xbias_alone iref_alone 0 vcmo_alone ib_lnta_alone ib_i_alone ib_q_alone vdd_bias 0 bias
xlg_alone 0 gate_alone coil l={coil_lg} q=10 f=942.5e6
xls_alone source_alone 0 coil l={coil_ls} q=10 f=942.5e6
xld_alone vdd_lnta drain_alone coil l={coil_ld} q=10 f=942.5e6
xlnta_alone gate_alone source_alone drain_alone ib_lnta_alone 0 vdd_lnta 0 lnta
xcac_alone rf_alone drain_alone cap_cmim w={cac_side} l={cac_side} m={cac_units}
xlo_alone lo2x_p lo2x_n 0 0 rf_alone bb0_alone bb90_alone bb180_alone bb270_alone vdd_lo 0 lo_core
xbb_alone bb0_alone bb90_alone bb180_alone bb270_alone ti0_alone ti90_alone ti180_alone ti270_alone 0 bbfilter
xtia_i_alone ti0_alone ti180_alone ip_alone in_alone vcmo_alone ib_i_alone 0 vdd_tia 0 tia
xtia_q_alone ti90_alone ti270_alone qp_alone qn_alone vcmo_alone ib_q_alone 0 vdd_tia 0 tia

* the sequencer and its enable drivers likewise, with drivers and wire loads of their own
vdd_logic vdd_logic 0 {vdd}
xrefdrv_alone refclk_alone ref_clk vbench 0 sg13g2_buf_2
xendrv_alone en_alone en_src vbench 0 sg13g2_buf_2
xw_refclk_alone refclk_alone 0 cparasitic c=10f
xw_en_alone en_alone 0 cparasitic c=10f
xseq_alone refclk_alone en_alone bias_q_alone tia_q_alone lo_q_alone ready_q_alone vdd_logic 0 kislo_seq
xbuf_bias_alone bias_en_alone bias_q_alone vdd_logic 0 sg13g2_buf_2
xbuf_tia_alone tia_en_alone tia_q_alone vdd_logic 0 sg13g2_buf_2
xbuf_lo_alone lo_en_alone lo_q_alone vdd_logic 0 sg13g2_buf_2
xbuf_ready_alone ready_alone ready_q_alone vdd_logic 0 sg13g2_buf_2
xw_bias_en_alone bias_en_alone 0 cparasitic c=60f
xw_tia_en_alone tia_en_alone 0 cparasitic c=60f
xw_lo_en_alone lo_en_alone 0 cparasitic c=40f

.save i(vdd) i(vdd_bias) i(vdd_lnta) i(vdd_lo) i(vdd_tia) i(vdd_logic) v(refclk)

.control
set wr_vecnames
set wr_singlescale
tran 50p $&pd_stop 0 50p
let total = -i(vdd)
let bias = -i(vdd_bias)
let lnta = -i(vdd_lnta)
let lo_core = -i(vdd_lo)
let tias = -i(vdd_tia)
let logic = -i(vdd_logic)
let clock = v(refclk)
wrdata powerdown.txt total bias lnta lo_core tias logic clock
rusage
.endc
.end
