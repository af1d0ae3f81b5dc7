* 2xlo as a sine, squared by the kit buffers
* a pulse source would put four breakpoints in every 2xlo period; the sines start
* at the rails, because a buffer input at half supply is a poor operating point
vlo lo_clk 0 sin({vdd/2} {vdd/2} {f2lo} 0 0 -90)
vlob lo_clkb 0 sin({vdd/2} {-vdd/2} {f2lo} 0 0 -90)
xlodrv lo2x_p lo_clk vbench 0 sg13g2_buf_8
xlodrvb lo2x_n lo_clkb vbench 0 sg13g2_buf_8
