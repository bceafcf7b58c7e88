* cbcm bench with ideal switches: line A charged and discharged by voltage-controlled switches on the cbcm clocks
.include {netlist}

vmeas vdd_meas 0 {vdd}
fmeas q_meas 0 vmeas 1
cmeas q_meas 0 1p
.ic v(q_meas)=0

vphi1 phi1 0 pulse({phi1})
vphi2 phi2 0 pulse({phi2})

* pull-up closed while phi1 is below half the supply, pull-down while phi2 is above it
sup mid vdd_meas 0 phi1 pullup
sdown mid 0 phi2 0 pulldown
.model pullup sw vt={up_threshold} ron={ron} roff={roff}
.model pulldown sw vt={down_threshold} ron={ron} roff={roff}
xline mid a_far 0 0 {cell}

.save v(q_meas) v(a_far)
.end
