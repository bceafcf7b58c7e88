* chain: {cell} stages on line A of {structure}, as its full RC netlist, transfer pi and driving-point pi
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
