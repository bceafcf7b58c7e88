* driver: {cell} fed by an identical cell, each on the same lumped load, and the input charge of a lone {cell}
{header}
.include {cells}

vdd vdd 0 {vdd}
vin in 0 pulse({pulse})
vpin pin 0 pulse({pulse})

* shaping, feeding and driving cells, each on the load
xshape feed_in in vdd 0 {cell}
xfeed drive_in feed_in vdd 0 {cell}
xdrive out drive_in vdd 0 {cell}
cshape feed_in 0 {load}
cfeed drive_in 0 {load}
cdrive out 0 {load}

* lone cell, whose input charge is read from vpin
xpin pin_out pin vdd 0 {cell}

.save v(in) v(feed_in) v(drive_in) v(out) v(pin) v(pin_out) i(vpin)
.end
