kislo noise figure estimate from .noise
.include conditions.spice
.include ../spice/kislo_rx.spice
.csparam flo_point={flo}
.csparam fwanted_point={fwanted}

.include rails.spice
.include reference.spice
xbias iref vdd vcmo ib_lnta ib_tia_i ib_tia_q vdd 0 bias

* lnta into the mixer's in-band impedance
* the source is noiseless here because the post script adds its noise at 290 K, whatever the corner
* the 110 ohm load stands for the commutated tia input, whose noise is counted below, so it is noiseless too
vrf rf_src 0 dc 0 ac 1
rsrc rf_src rf_in 50 noisy=0
xin rf_in mixer gate drain ib_lnta vdd vdd 0 lnta_input
rmixer mixer 0 110 noisy=0

* tias behind the baseband poles, driven by the mixer as a floating current
iin bb180 bb0 dc 0 ac 1
xbb bb0 bb90 bb180 bb270 ti0 ti90 ti180 ti270 0 bbfilter
xtia_i ti0 ti180 bb_ip bb_in vcmo ib_tia_i vdd vdd 0 tia
xtia_q ti90 ti270 bb_qp bb_qn vcmo ib_tia_q vdd vdd 0 tia
.include loads.spice

.control
set wr_vecnames
set wr_singlescale
ac lin 1 $&flo_point $&flo_point
let gain = mag(v(mixer))
wrdata lnta_gain.txt gain
noise v(mixer) vrf lin 1 $&flo_point $&flo_point
setplot noise1
wrdata lnta_noise.txt onoise_spectrum inoise_spectrum
* plots are numbered afresh once destroyed
destroy all
noise v(bb_ip, bb_in) iin lin 1 $&fwanted_point $&fwanted_point
setplot noise1
wrdata tia_noise.txt onoise_spectrum inoise_spectrum
.endc
.end
