* diode with a model that no file defines
v1 in 0 1
r1 in out 1k
d1 out 0 nomodel
.end
