Kit header against the full library: currents of the project's device types at a few bias points

* The test writes header.spice beside this deck: the lean header, or a .lib call of the kit's library.
.include header.spice
.temp 27

* NFET_01V8_LVT, W/L 4/8, weak to strong, one point with the source raised
Vna1 na1 0 0.1
Xna1 na1 0.30 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=8
Vna2 na2 0 0.9
Xna2 na2 0.45 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=8
Vna3 na3 0 1.8
Xna3 na3 0.9 0.2 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=8

* PFET_01V8_LVT, W/L 3/20, source and bulk at 1.8 V
Vpa1 pa1 0 1.7
Xpa1 pa1 1.45 1.8 1.8 sky130_fd_pr__pfet_01v8_lvt w=3 l=20
Vpa2 pa2 0 0.9
Xpa2 pa2 1.2 1.8 1.8 sky130_fd_pr__pfet_01v8_lvt w=3 l=20
Vpa3 pa3 0 0
Xpa3 pa3 0.6 1.8 1.8 sky130_fd_pr__pfet_01v8_lvt w=3 l=20

* NFET_01V8, the trim switch, on and near off
Vsw1 sw1 0 0.01
Xsw1 sw1 1.2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15
Vsw2 sw2 0 0.5
Xsw2 sw2 0.3 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15

* NFET_03V3_NVT, the native, below and above zero V_GS
Vnv1 nv1 0 0.5
Xnv1 nv1 -0.2 0 0 sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9
Vnv2 nv2 0 1.0
Xnv2 nv2 0.1 0.4 0 sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5

* RES_XHIGH_PO, one trim unit at two voltages
Vr1 r1 0 0.1
Xr1 r1 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=4.69
Vr2 r2 0 1.0
Xr2 r2 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=20

.control
op
set numdgt=12
print i(Vna1) i(Vna2) i(Vna3) i(Vpa1) i(Vpa2) i(Vpa3) i(Vsw1) i(Vsw2) i(Vnv1) i(Vnv2) i(Vr1) i(Vr2)
.endc

.end
