* chip supply, with a tone that only the supply bench turns on
vdd vdd 0 dc {vdd} sin({vdd} {supply_tone} {fsupply})

* bench supply for the drivers and the reference, kept out of the chip's current
vbench vbench 0 {vdd}
