kislo tia stability, differential and common-mode loop gain
.param inject_in=1 inject_out=0 inject_ref=0

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
ibi ib_i 0 20u
rbi ib_i 0 1meg
ibq ib_q 0 20u
rbq ib_q 0 1meg
vref ref 0 dc 0.6 ac {inject_ref}
rref ref vcmo 10k

* mixer with all four phases held high
* this is the state during wake-up and the lowest source impedance that the tias see
rsw0 bb0 rf 10
rsw90 bb90 rf 10
rsw180 bb180 rf 10
rsw270 bb270 rf 10
crf rf vss 1p
cac rf drain 25p
cdrain drain vss 0.3p
lchoke drain choke 40n
rchoke choke vdd 23.7

* filter and tias
xfilter bb0 bb90 bb180 bb270 ti0 ti90 ti180 ti270 vss bbfilter
xi ti0 ti180 ip in vcmo ib_i en vdd vss tia
xq ti90 ti270 qp qn vcmo ib_q en vdd vss tia

* loads
cip ip vss 1p
cin in vss 1p
ri ip in 20k
cqp qp vss 1p
cqn qn vss 1p
rq qp qn 20k

* injection
iinp vss ti0 dc 0 ac {inject_in}
iinn ti180 vss dc 0 ac {inject_in}
ioutp vss ip dc 0 ac {inject_out}
ioutn in vss dc 0 ac {inject_out}

* The differential loop closes inside tia, so no port can open it. Its return ratio comes from
* the closed-loop impedances between the input and output pairs instead (z12 and z21 differ only
* by the amplifier's forward gain). The common-mode loop is read at the cmfb pair against vcmo.
.control
ac dec 20 1k 10g
let z11 = v(ti0) - v(ti180)
let z21 = v(ip) - v(in)
set inplot = $curplot

alterparam inject_in=0
alterparam inject_out=1
reset
ac dec 20 1k 10g
let z12 = v(ti0) - v(ti180)
let z22 = v(ip) - v(in)
let tdm = z12 * (z12 - {$inplot}.z21) / ({$inplot}.z11 * z22 - z12 * z12)
wrdata dm_loop.txt tdm

alterparam inject_out=0
alterparam inject_ref=1
reset
ac dec 20 1k 10g
let tcm = v(xi.cms) / (v(vcmo) - v(xi.cms))
wrdata cm_loop.txt tcm
.endc
.end
