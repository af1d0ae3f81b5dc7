* kislo: receive front end with its wake-up sequencer
.include kislo_rx.spice
.include ../build/seq/kislo_seq.spice

.subckt kislo rf_in lo2x_p lo2x_n refclk en iref bb_ip bb_in bb_qp bb_qn ready vdd vss

xrx rf_in lo2x_p lo2x_n iref bias_en tia_en lo_en bb_ip bb_in bb_qp bb_qn vdd vss kislo_rx

* sequencer as the kit's cells, supplied from the rail
xseq refclk en bias_en_q tia_en_q lo_en_q ready_q vdd vss kislo_seq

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
