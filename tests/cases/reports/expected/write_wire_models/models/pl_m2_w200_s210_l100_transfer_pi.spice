* pl_m2_w200_s210_l100_transfer_pi: transfer-moment pi of pl_m2_w200_s210_l100
* run 20260101-000000_0000000000_run, corner typ, from the extraction of the wire at that corner
* structure pl_m2_w200_s210_l100: parallel_lines on Metal2, width 0.2 um, space 0.21 um, length 100 um
* worst bound ratio 0.019 against ngspice on the full RC netlist: far-end 50% delay -3.96% at R_s 0 ohm and 20 fF
* port B is held at ground by the bench, so the coupling to it is in the capacitors
.subckt pl_m2_w200_s210_l100_transfer_pi A A_far B sub
C1 A sub 8.172805000e-15
R1 A A_far 4.782608696e+01
C2 A_far sub 8.172805000e-15
.ends
