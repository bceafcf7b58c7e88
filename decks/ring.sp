* ring: {stages} stages of {cell} on line A of {structure}, as its full RC netlist, line B at ground
{header}
.include {cells}
.include {netlist}

vdd vdd 0 {vdd}

* each stage drives its wire into the next stage's input, the last into the first
{ring}

* Only the first stage's input is set, and the operating point gives every other node. An odd ring has no set of
* rail values that holds, so a value forced on more nodes would fight the cells at the first step, while one node
* is enough to move the ring off its midpoint, where it would otherwise rest.
.ic v({start})=0

{saves}
.end
