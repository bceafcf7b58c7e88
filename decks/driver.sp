* driver: {cell} fed by an identical cell, each on the same lumped load, bare and with a receiving {cell}
{header}
.include {cells}

vdd vdd 0 {vdd}
vin in 0 pulse({pulse})
vpin pin 0 pulse({pulse})

* bare: shaping, feeding and driving cells, each on the load
xshape feed_in in vdd 0 {cell}
xfeed drive_in feed_in vdd 0 {cell}
xdrive out drive_in vdd 0 {cell}
cshape feed_in 0 {load}
cfeed drive_in 0 {load}
cdrive out 0 {load}

* with a receiving cell: the same, and an identical cell on the driving cell's output whose own output carries the load
xwith_shape with_feed_in in vdd 0 {cell}
xwith_feed with_drive_in with_feed_in vdd 0 {cell}
xwith_drive with_out with_drive_in vdd 0 {cell}
xwith_receive with_next with_out vdd 0 {cell}
cwith_shape with_feed_in 0 {load}
cwith_feed with_drive_in 0 {load}
cwith_drive with_out 0 {load}
cwith_receive with_next 0 {load}

* lone cell, whose input charge is read from vpin
xpin pin_out pin vdd 0 {cell}

.save v(in) v(feed_in) v(drive_in) v(out) v(with_feed_in) v(with_drive_in) v(with_out) v(with_next)
.save v(pin) v(pin_out) i(vpin)
.end
