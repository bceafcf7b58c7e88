* switch resistance: each device of the pair at full gate drive with half the supply across its channel
{header}

vdd vdd 0 {vdd}
vgate_n gate_n 0 {vdd}
vdrain_n drain_n 0 {half}
vdrain_p drain_p 0 {half}

xn drain_n gate_n 0 0 sg13_lv_nmos w={wn}u l={l}u ad={adn}p as={adn}p pd={pdn}u ps={pdn}u
xp drain_p 0 vdd vdd sg13_lv_pmos w={wp}u l={l}u ad={adp}p as={adp}p pd={pdp}u ps={pdp}u

.save i(vdrain_n) i(vdrain_p)
.end
