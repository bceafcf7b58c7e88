* cbcm bench: measurement pair with line A at its midpoint, replica pair without it
{header}
.include {netlist}

* separate supplies, read apart
vmeas vdd_meas 0 {vdd}
vrep vdd_rep 0 {vdd}

* supply charge integrators, 1 V per pC
fmeas q_meas 0 vmeas 1
cmeas q_meas 0 1p
frep q_rep 0 vrep 1
crep q_rep 0 1p
.ic v(q_meas)=0 v(q_rep)=0

* phi1 on both PMOS gates (on when low), phi2 on both NMOS gates (on when high)
vphi1 phi1 0 pulse({phi1})
vphi2 phi2 0 pulse({phi2})

* measurement pair
xpm mid phi1 vdd_meas vdd_meas sg13_lv_pmos w={wp}u l={l}u ad={adp}p as={adp}p pd={pdp}u ps={pdp}u
xnm mid phi2 0 0 sg13_lv_nmos w={wn}u l={l}u ad={adn}p as={adn}p pd={pdn}u ps={pdn}u
xline mid a_far 0 0 {cell}
{leak}

* replica pair
xpr mid_rep phi1 vdd_rep vdd_rep sg13_lv_pmos w={wp}u l={l}u ad={adp}p as={adp}p pd={pdp}u ps={pdp}u
xnr mid_rep phi2 0 0 sg13_lv_nmos w={wn}u l={l}u ad={adn}p as={adn}p pd={pdn}u ps={pdn}u

.save v(q_meas) v(q_rep) v(phi1) v(phi2) v(a_far)
.end
