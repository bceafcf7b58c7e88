* charge integration reference: ideal ramp on line A, B and substrate grounded
{header}
.include {netlist}

vramp a 0 pwl(0 0 {ramp} {vdd})
fcharge q 0 vramp 1
cq q 0 1p
.ic v(q)=0
xline a a_far 0 0 {cell}

.save v(q) v(a_far)
.meas tran charge find v(q) when v(a_far)={settled} rise=1
.end
