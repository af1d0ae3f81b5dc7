* reference clock through a kit buffer, low at the start
vref ref_clk 0 pulse(0 {vdd} 0 {4*edge} {4*edge} {0.5/fref-4*edge} {1/fref})
xrefdrv refclk ref_clk vbench 0 sg13g2_buf_2
