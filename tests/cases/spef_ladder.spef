*SPEF "IEEE 1481-1998"
*DESIGN "ladder"
*DATE ""
*VENDOR "fimra"
*PROGRAM "fimra.spef"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// wires from line A of spef_ladder (spef_ladder.spice)
// line B and the substrate are held at ground, so the coupling to B is written as capacitance to ground

*D_NET mid 4.1

*CONN
*I u1:Y O
*I u2:A I

*CAP
1 u1:Y 0.5
2 mid:1 1.25
3 u2:A 0.75
4 u1:Y 0.3
5 mid:1 0.9
6 u2:A 0.4

*RES
1 u1:Y mid:1 150
2 mid:1 u2:A 250
*END

*D_NET out 4.1

*CONN
*I u2:Y O
*P out O

*CAP
1 u2:Y 0.5
2 out:1 1.25
3 out 0.75
4 u2:Y 0.3
5 out:1 0.9
6 out 0.4

*RES
1 u2:Y out:1 150
2 out:1 out 250
*END
