* wire step: line A of {cell} and its two pi models behind one source resistance and load, line B and the substrate at ground
.include {netlist}
.include {transfer}
.include {driving}

vin in 0 pwl(0 0 {ramp} 1)

* source: a zero-volt source for the ideal step at A, else a resistor
{source_full}
{source_transfer}
{source_driving}

xfull a_full far_full 0 0 {cell}
xtransfer a_transfer far_transfer 0 0 {cell}_transfer
xdriving a_driving far_driving 0 0 {cell}_driving

cload_full far_full 0 {load}
cload_transfer far_transfer 0 {load}
cload_driving far_driving 0 {load}

* lag of the far end behind the source, whose integral is the far end's first moment
elag lag 0 in far_full 1

.save v(in) v(lag) v(a_full) v(far_full) v(a_transfer) v(far_transfer) v(a_driving) v(far_driving)
.meas tran full_far trig v(in) val=0.5 rise=1 targ v(far_full) val=0.5 rise=1
.meas tran full_near trig v(in) val=0.5 rise=1 targ v(a_full) val=0.5 rise=1
.meas tran full_lag integ v(lag)
.meas tran transfer_far trig v(in) val=0.5 rise=1 targ v(far_transfer) val=0.5 rise=1
.meas tran driving_near trig v(in) val=0.5 rise=1 targ v(a_driving) val=0.5 rise=1
.meas tran driving_far trig v(in) val=0.5 rise=1 targ v(far_driving) val=0.5 rise=1
.end
