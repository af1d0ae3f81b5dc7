* enables of kislo_rx: bias and tias on, lo released at tlo
vbias bias_en 0 {vdd}
vtia tia_en 0 {vdd}
vloen lo_en 0 pulse(0 {vdd} {tlo} {edge} {edge} 1 2)
