kislo baseband selectivity, the poles and tias driven as by the mixer
.include conditions.spice
.include ../spice/kislo_rx.spice
.csparam fwanted_point={fwanted}
.csparam offset_point={foffset}

.include rails.spice
.include reference.spice
xbias iref vdd vcmo ib_lnta ib_tia_i ib_tia_q vdd 0 bias
* the lnta replica's load on its bias output, about 0.6 V at 300 uA
rlnta ib_lnta 0 2k

* the mixer as a floating current into the I pair
iin bb180 bb0 dc 0 ac 1
xbb bb0 bb90 bb180 bb270 ti0 ti90 ti180 ti270 0 bbfilter
xtia_i ti0 ti180 bb_ip bb_in vcmo ib_tia_i vdd vdd 0 tia
xtia_q ti90 ti270 bb_qp bb_qn vcmo ib_tia_q vdd vdd 0 tia

.include loads.spice

.control
ac lin 1 $&fwanted_point $&fwanted_point
let wanted = mag(v(bb_ip) - v(bb_in))
set wanted_plot = $curplot
ac lin 1 $&offset_point $&offset_point
let offset = mag(v(bb_ip) - v(bb_in))
let wanted = {$wanted_plot}.wanted
let rejection = 20 * log10(wanted / offset)
let transimpedance = wanted / 1000
echo "transimpedance_kohm = $&transimpedance"
echo "rejection_db = $&rejection"
.endc
.end
