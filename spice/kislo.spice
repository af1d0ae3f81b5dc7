* kislo: receive front end with its wake-up sequencer
.include kislo_rx.spice

.subckt kislo rf_in lo2x_p lo2x_n refclk en iref bb_ip bb_in bb_qp bb_qn ready vdd vss

xrx rf_in lo2x_p lo2x_n iref bias_en tia_en lo_en bb_ip bb_in bb_qp bb_qn vdd vss kislo_rx

* sequencer logic in icarus
* clock-to-output of the flops is carried by the input bridge delay
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=150p fall_delay=150p)
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)
.model seq_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/kislo_seq.vvp"])
aseq_in [refclk en] [refclk_d en_d] seq_in
aseq [refclk_d en_d] [bias_en_d tia_en_d lo_en_d ready_d] seq_logic
aseq_out [bias_en_d tia_en_d lo_en_d ready_d] [bias_en_q tia_en_q lo_en_q ready_q] seq_out

* enable drivers
xbuf_bias bias_en bias_en_q vdd vss sg13g2_buf_2
xbuf_tia tia_en tia_en_q vdd vss sg13g2_buf_2
xbuf_lo lo_en lo_en_q vdd vss sg13g2_buf_2
xbuf_ready ready ready_q vdd vss sg13g2_buf_2

* wire loads
xw_refclk refclk vss cparasitic c=10f
xw_en en vss cparasitic c=10f
xw_bias_en bias_en vss cparasitic c=60f
xw_tia_en tia_en vss cparasitic c=60f
xw_lo_en lo_en vss cparasitic c=40f
.ends kislo
