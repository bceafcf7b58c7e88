* cell charge: input charge of a lone {cell} from {cells} over a full swing of its input
{header}
.include {cells}

vdd vdd 0 {vdd}
vpin pin 0 pulse({pulse})
xpin pin_out pin vdd 0 {cell}

.save v(pin) v(pin_out) i(vpin)
.end
