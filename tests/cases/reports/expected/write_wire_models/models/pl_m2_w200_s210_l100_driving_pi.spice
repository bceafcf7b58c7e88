* pl_m2_w200_s210_l100_driving_pi: driving-point pi of pl_m2_w200_s210_l100
* run 20260101-000000_0000000000_run, corner typ, from the extraction of the wire at that corner
* structure pl_m2_w200_s210_l100: parallel_lines on Metal2, width 0.2 um, space 0.21 um, length 100 um
* worst bound ratio 0.250 against ngspice on the full RC netlist: near-end 50% delay +95.49% at R_s 47.83 ohm and 20 fF
* port B is held at ground by the bench, so the coupling to it is in the capacitors
.subckt pl_m2_w200_s210_l100_driving_pi A A_far B sub
C1 A sub 1.360432562e-14
R1 A A_far 2.299960111e+01
C2 A_far sub 2.741284375e-15
.ends
