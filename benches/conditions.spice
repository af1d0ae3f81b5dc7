* lo and signal frequencies
.param flo=942.5e6
.param f2lo=1.885e9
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

* blocker: -20 dBm from blk_on20, -17 dBm from blk_on17, each read over the last 100 ns before the next step
.param blk_on20=0.5e-6
.param blk_on17=0.8e-6
.param blk_stop=1.1e-6
.param blk_read=100e-9

* supply: read over two periods once the offset has settled
.param sup_stop=0.5e-6
.param sup_from=0.3e-6

* powerdown: read over two refclk periods
.param pd_from=40e-9
.param pd_stop=116.92e-9

* wakeup: en at wake_en, the lo released about 2.07 us later, the 1 MHz tone read over
* its last half period, because the sequencer's bridges make every time step costly
.param wake_en=50e-9
.param wake_stop=3.0e-6
.param wake_read=0.5e-6
.param fref=26e6
