* Written by furrow netlist (lib/furrow/netlist.tcl) from tests/cases/plain_sized/design.tcl
.subckt plain_core vdd vss pg pgd
XM1 ng ng vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
XM2_0 pg ng s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
XM2_1 pg ng s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
XM2_2 pg ng s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
XM2_3 pg ng s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
XM2_4 pg ng s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
XM2_5 pg ng s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
XM2_6 pg ng s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
XM2_7 pg ng s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
XR s vss vss sky130_fd_pr__res_xhigh_po_0p69 l=146.873
XP1_0 pgd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XP1_1 pgd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XP2 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8
.ends plain_core
