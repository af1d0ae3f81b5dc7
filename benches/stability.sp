kislo tia stability, differential and common-mode loop gain
.include conditions.spice
.include ../spice/kislo_rx.spice

.include rails.spice
.include reference.spice
.include loads.spice

* lo held: all four phases high, the lowest source impedance that the tias see
vbias bias_en 0 {vdd}
vtia tia_en 0 {vdd}
vloen lo_en 0 0
vlo lo_clk 0 0
vlob lo_clkb 0 {vdd}
xlodrv lo2x_p lo_clk vbench 0 sg13g2_buf_8
xlodrvb lo2x_n lo_clkb vbench 0 sg13g2_buf_8

rsrc rf_in 0 50

xrx rf_in lo2x_p lo2x_n iref bias_en tia_en lo_en bb_ip bb_in bb_qp bb_qn vdd 0 kislo_rx

* Each loop is broken at the tia's own zero-volt probes: the differential loop
* at both feedback pins at once, in antiphase, the common-mode loop at the cmfb
* output. A voltage run and a current run give the return ratio (double injection).
.control
set wr_vecnames
set wr_singlescale
foreach tia i q
  alter @v.xrx.xtia_{$tia}.vfbp[acmag]=1
  alter @v.xrx.xtia_{$tia}.vfbn[acmag]=1
  alter @v.xrx.xtia_{$tia}.vfbn[acphase]=180
  ac dec 20 1k 10g
  let returned = v(bb_{$tia}p) - v(bb_{$tia}n)
  let injected = v(xrx.xtia_{$tia}.fbp) - v(xrx.xtia_{$tia}.fbn)
  wrdata dm_{$tia}_voltage.txt returned injected
  alter @v.xrx.xtia_{$tia}.vfbp[acmag]=0
  alter @v.xrx.xtia_{$tia}.vfbn[acmag]=0
  alter @i.xrx.xtia_{$tia}.ifbp[acmag]=1
  alter @i.xrx.xtia_{$tia}.ifbn[acmag]=1
  alter @i.xrx.xtia_{$tia}.ifbn[acphase]=180
  ac dec 20 1k 10g
  let returned = i(v.xrx.xtia_{$tia}.vfbp) - i(v.xrx.xtia_{$tia}.vfbn)
  let injected = 2 + 0 * returned
  wrdata dm_{$tia}_current.txt returned injected
  alter @i.xrx.xtia_{$tia}.ifbp[acmag]=0
  alter @i.xrx.xtia_{$tia}.ifbn[acmag]=0

  alter @v.xrx.xtia_{$tia}.vcm[acmag]=1
  ac dec 20 1k 10g
  let returned = v(xrx.xtia_{$tia}.pcm)
  let injected = v(xrx.xtia_{$tia}.pcmg)
  wrdata cm_{$tia}_voltage.txt returned injected
  alter @v.xrx.xtia_{$tia}.vcm[acmag]=0
  alter @i.xrx.xtia_{$tia}.icm[acmag]=1
  ac dec 20 1k 10g
  let returned = i(v.xrx.xtia_{$tia}.vcm)
  let injected = 1 + 0 * returned
  wrdata cm_{$tia}_current.txt returned injected
  alter @i.xrx.xtia_{$tia}.icm[acmag]=0
end
.endc
.end
