* chain: {cell} stages, each driving line A of {structure} as the full RC netlist, the transfer pi and the driving-point pi
{header}
.include {cells}
.include {netlist}
.include {transfer}
.include {driving}

vdd vdd 0 {vdd}
vin in 0 pulse({pulse})

* a source cell on a lumped load, one shaping stage, the compared stages and two tail stages a chain, line B at ground
{stages}

{saves}
.end
