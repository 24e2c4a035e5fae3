v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {wmf_ref at code 16 with the loads of the sign-off benches: isrc pins held at 0.5 V, isnk pins at vdd - 0.5 V} -420 -420 0 0 0.3 0.3 {}
T {The load sources are not Vdd, so Vdd carries the block's own supply current.} -420 -390 0 0 0.3 0.3 {}
C {wmf_ref.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} 0 -140 3 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 140 1 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -140 -60 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -140 -30 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -140 0 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -140 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -140 60 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 -45 0 1 {name=l8 sig_type=std_logic lab=isrc0}
C {devices/lab_pin.sym} 140 -15 0 1 {name=l9 sig_type=std_logic lab=isrc1}
C {devices/lab_pin.sym} 140 15 0 1 {name=l10 sig_type=std_logic lab=isnk0}
C {devices/lab_pin.sym} 140 45 0 1 {name=l11 sig_type=std_logic lab=isnk1}
C {devices/vsource.sym} -400 0 0 0 {name=Vdd value=1.8}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -400 30 0 0 {name=l13 lab=0}
C {devices/vsource.sym} -300 0 0 0 {name=Vss value=0}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/gnd.sym} -300 30 0 0 {name=l15 lab=0}
C {devices/vsource.sym} 300 -200 0 0 {name=Vsrc0 value=0.5}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l16 sig_type=std_logic lab=isrc0}
C {devices/gnd.sym} 300 -170 0 0 {name=l17 lab=0}
C {devices/vsource.sym} 420 -200 0 0 {name=Vsrc1 value=0.5}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l18 sig_type=std_logic lab=isrc1}
C {devices/gnd.sym} 420 -170 0 0 {name=l19 lab=0}
C {devices/vcvs.sym} 300 200 0 0 {name=Esnk value=1}
C {devices/lab_pin.sym} 300 170 0 0 {name=l20 sig_type=std_logic lab=snkref}
C {devices/gnd.sym} 300 230 0 0 {name=l21 lab=0}
C {devices/lab_pin.sym} 260 180 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 260 220 0 0 {name=l23 lab=0}
C {devices/vsource.sym} 420 200 0 0 {name=Vsnk0 value=0.5}
C {devices/lab_pin.sym} 420 170 0 0 {name=l24 sig_type=std_logic lab=snkref}
C {devices/lab_pin.sym} 420 230 0 0 {name=l25 sig_type=std_logic lab=isnk0}
C {devices/vsource.sym} 540 200 0 0 {name=Vsnk1 value=0.5}
C {devices/lab_pin.sym} 540 170 0 0 {name=l26 sig_type=std_logic lab=snkref}
C {devices/lab_pin.sym} 540 230 0 0 {name=l27 sig_type=std_logic lab=isnk1}
C {sky130_fd_pr/corner.sym} -420 -320 0 0 {name=CORNER only_toplevel=true corner=tt}
C {devices/code_shown.sym} -420 300 0 0 {name=NGSPICE only_toplevel=true
value="tcleval(
.include [xschem get current_dirname]/wmf_ref.spice
.include [xschem get current_dirname]/../wmf_core/wmf_core.spice
.include [xschem get current_dirname]/../wmf_trim/wmf_trim.spice
.include [xschem get current_dirname]/../wmf_sink/wmf_sink.spice
* Running-state guesses of the dc bench. Plain zeros can need gmin stepping, which can overflow in the resistor model.
.nodeset v(x1.xcore.pg)=1.2 v(x1.xcore.pc)=1.11 v(x1.xcore.ng)=0.39 v(x1.xcore.x)=0.3
.nodeset v(x1.s)=0.084 v(x1.vc)=0.75 v(x1.nd)=0.45 v(x1.xcore.nb1)=0.29
.nodeset v(x1.xcore.j)=0.002 v(x1.xcore.k)=1.8
.control
op
let i_src0_na = i(Vsrc0) * 1e9
let i_src1_na = i(Vsrc1) * 1e9
let i_snk0_na = i(Vsnk0) * 1e9
let i_snk1_na = i(Vsnk1) * 1e9
let i_vdd_ua = -i(Vdd) * 1e6
print i_src0_na i_src1_na i_snk0_na i_snk1_na i_vdd_ua
.endc
)"}
