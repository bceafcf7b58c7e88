* charge integration reference: ideal ramp on line A, every node of line B and the substrate at ground
.include {netlist}

vramp a 0 pwl(0 0 {ramp} {vdd})
fcharge q 0 vramp 1
cq q 0 1p
.ic v(q)=0
xline a a_far 0 0 {cell}

.save v(q) v(a_far)
.meas tran charge find v(q) at={stop}
.meas tran far find v(a_far) at={stop}
.end
