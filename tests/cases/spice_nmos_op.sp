* sg13_lv_nmos at vgs = vds = 1.2 V with the typical PSP models
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
vg g 0 1.2
vd d 0 1.2
xm1 d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.save i(vd)
.end
