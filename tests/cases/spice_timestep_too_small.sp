* resistor into an exponential current sink steeper than the step can follow
v1 in 0 pulse(0 1 1n 1f 1f 1n 2n)
r1 in out 1k
b1 out 0 i=1e-12*(exp(v(out)/1e-4)-1)
.save v(out)
.end
