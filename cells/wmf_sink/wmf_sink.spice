* Written by furrow netlist (lib/furrow/netlist.tcl) from cells/wmf_ref/design.tcl. Sink bank.
.subckt wmf_sink vss nd vc isnk0 isnk1
XND_0_0 ND_0_s0 nd vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XND_0_1 xd nd ND_0_s0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XND_1_0 ND_1_s0 nd vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XND_1_1 xd nd ND_1_s0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XNS0_0_0 NS0_0_s0 nd vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XNS0_0_1 x0 nd NS0_0_s0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XNS0_1_0 NS0_1_s0 nd vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XNS0_1_1 x0 nd NS0_1_s0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XNS1_0_0 NS1_0_s0 nd vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XNS1_0_1 x1 nd NS1_0_s0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XNS1_1_0 NS1_1_s0 nd vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XNS1_1_1 x1 nd NS1_1_s0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XSD_0_0 SD_0_s0 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XSD_0_1 vss vss SD_0_s0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XSD_1_0 SD_1_s0 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XSD_1_1 vss vss SD_1_s0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XSD_2_0 SD_2_s0 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XSD_2_1 vss vss SD_2_s0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XSD_3_0 SD_3_s0 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XSD_3_1 vss vss SD_3_s0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XSD_4_0 SD_4_s0 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XSD_4_1 vss vss SD_4_s0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XSD_5_0 SD_5_s0 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XSD_5_1 vss vss SD_5_s0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XSD_6_0 SD_6_s0 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XSD_6_1 vss vss SD_6_s0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XSD_7_0 SD_7_s0 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XSD_7_1 vss vss SD_7_s0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XSD_8_0 SD_8_s0 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XSD_8_1 vss vss SD_8_s0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XSD_9_0 SD_9_s0 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XSD_9_1 vss vss SD_9_s0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XSD_10_0 SD_10_s0 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XSD_10_1 vss vss SD_10_s0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XSD_11_0 SD_11_s0 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XSD_11_1 vss vss SD_11_s0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XSD_12_0 SD_12_s0 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XSD_12_1 vss vss SD_12_s0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XSD_13_0 SD_13_s0 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XSD_13_1 vss vss SD_13_s0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20
XNDC nd vc xd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
XNS0C isnk0 vc x0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
XNS1C isnk1 vc x1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
.ends
