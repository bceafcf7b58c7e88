* cb_m2_w200_s210_l10_transfer_pi: transfer-moment pi of cb_m2_w200_s210_l10
* run 20260101-000000_0000000000_run, corner typ, from the extraction of the wire at that corner
* structure cb_m2_w200_s210_l10: comb on Metal2, width 0.2 um, space 0.21 um, length 10 um
* worst bound ratio 0.029 against ngspice on the full RC netlist: far-end 50% delay -3.80% at R_s 63.63 ohm and 20 fF
* port B is held at ground by the bench, so the coupling to it is in the capacitors
.subckt cb_m2_w200_s210_l10_transfer_pi A A_far B sub
C1 A sub 5.918994998e-15
R1 A A_far 2.773270743e+00
C2 A_far sub 5.918994998e-15
.ends
