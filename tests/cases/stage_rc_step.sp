* rc step: a 1 ps edge through 1 kohm into 100 fF, so RC is 100 ps
v1 in 0 pwl(0 0 10p 0 11p 1.2)
r1 in out 1k
c1 out 0 100f
.save v(in) v(out)
.end
