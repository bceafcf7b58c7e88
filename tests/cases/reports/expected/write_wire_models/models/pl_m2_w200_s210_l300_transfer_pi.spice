* pl_m2_w200_s210_l300_transfer_pi: transfer-moment pi of pl_m2_w200_s210_l300
* run 20260101-000000_0000000000_run, corner typ, from the extraction of the wire at that corner
* structure pl_m2_w200_s210_l300: parallel_lines on Metal2, width 0.2 um, space 0.21 um, length 300 um
* worst bound ratio 0.158 against ngspice on the full RC netlist: far-end 50% delay -6.68% at R_s 0 ohm and 20 fF
* port B is held at ground by the bench, so the coupling to it is in the capacitors
.subckt pl_m2_w200_s210_l300_transfer_pi A A_far B sub
C1 A sub 2.450385000e-14
R1 A A_far 1.434782609e+02
C2 A_far sub 2.450385000e-14
.ends
