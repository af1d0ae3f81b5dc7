* lo and signal frequencies
.param flo=942.5e6
.param f2lo={2*flo}
.param foffset=20e6
.param fwanted=1e6
.param fsupply=10e6

* source edges and the lo release of kislo_rx benches
.param edge=50e-12
.param tlo=20e-9

* port levels as source emf, twice the matched port voltage
.param emf_wanted=2e-3
.param emf_20dbm=63.246e-3
.param emf_17dbm=89.337e-3
.param ripple=10e-3
.param supply_tone=0

* conversion: three runs, read over two 20 MHz periods
.param conv_stop=0.5e-6
.param conv_from=0.4e-6

* blocker: no blocker and -20 dBm, one run pair each on the same timeline,
* read over two blocker periods once the 2 and 4 MHz poles are within 0.05 dB
.param blk_from=0.50e-6
.param blk_stop=0.60e-6

* supply: read over two periods once the offset has settled
.param sup_stop=0.5e-6
.param sup_from=0.3e-6

* powerdown: read over the whole refclk periods between pd_from and pd_stop
.param pd_from=30e-9
.param pd_stop=120e-9

* wakeup: en at wake_en and the lo released about 2.07 us later; the 1 MHz tone read as
* the difference of two windows of wake_read, half a tone period apart, the later one
* ending at wake_stop and the earlier one starting at least wake_hold after the release
.param wake_en=20e-9
.param wake_stop=3.25e-6
.param wake_read=0.25e-6
.param wake_hold=0.4e-6
.param fref=26e6
