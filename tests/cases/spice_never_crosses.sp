* rc section whose output never reaches the measured level
v1 in 0 pulse(0 1 1n 10p 10p 50n 100n)
r1 in out 1k
c1 out 0 1p
.save v(in) v(out)
.meas tran tdelay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.meas tran tnever trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1
.end
