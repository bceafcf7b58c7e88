* pl_m2_w200_s210_l200_driving_pi: driving-point pi of pl_m2_w200_s210_l200
* run 20260101-000000_0000000000_run, corner typ, from the extraction of the wire at that corner
* structure pl_m2_w200_s210_l200: parallel_lines on Metal2, width 0.2 um, space 0.21 um, length 200 um
* worst bound ratio 0.634 against ngspice on the full RC netlist: near-end 50% delay +66.02% at R_s 95.65 ohm and 20 fF
* port B is held at ground by the bench, so the coupling to it is in the capacitors
.subckt pl_m2_w200_s210_l200_driving_pi A A_far B sub
C1 A sub 2.719652475e-14
R1 A A_far 4.599920222e+01
C2 A_far sub 5.480125250e-15
.ends
