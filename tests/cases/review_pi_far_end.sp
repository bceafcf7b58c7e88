* second review case 1: far-end 50% delay behind a 1.12 kOhm driver, distributed line against two pi models
.param rw=880 cw=536f rdrive=1120 n=20

.subckt section a b
r1 a b {rw/n}
c1 a 0 {cw/n/2}
c2 b 0 {cw/n/2}
.ends

vin in 0 pwl(0 0 1p 1)

* distributed line, 20 symmetric pi sections
rd1 in d0 {rdrive}
x0 d0 d1 section
x1 d1 d2 section
x2 d2 d3 section
x3 d3 d4 section
x4 d4 d5 section
x5 d5 d6 section
x6 d6 d7 section
x7 d7 d8 section
x8 d8 d9 section
x9 d9 d10 section
x10 d10 d11 section
x11 d11 d12 section
x12 d12 d13 section
x13 d13 d14 section
x14 d14 d15 section
x15 d15 d16 section
x16 d16 d17 section
x17 d17 d18 section
x18 d18 d19 section
x19 d19 d20 section

* driving-point pi (O'Brien and Savarino): 5C/6, 12/25 R, C/6
rd2 in p0 {rdrive}
cp0 p0 0 {5*cw/6}
rp p0 p1 {0.48*rw}
cp1 p1 0 {cw/6}

* transfer-moment pi: C/2, R, C/2
rd3 in t0 {rdrive}
ct0 t0 0 {cw/2}
rt t0 t1 {rw}
ct1 t1 0 {cw/2}

.tran 0.1p 3n 0 1p
.meas tran line_delay trig v(in) val=0.5 rise=1 targ v(d20) val=0.5 rise=1
.meas tran admittance_pi_delay trig v(in) val=0.5 rise=1 targ v(p1) val=0.5 rise=1
.meas tran transfer_pi_delay trig v(in) val=0.5 rise=1 targ v(t1) val=0.5 rise=1
.end
