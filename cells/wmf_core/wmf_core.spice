* Written by furrow netlist (lib/furrow/netlist.tcl) from cells/wmf_ref/design.tcl. Core, cascode bias and start-up.
.subckt wmf_core vdd vss s nd vc isrc0 isrc1
XM1 ng ng vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XM2_0 x ng s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XM2_1 x ng s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XM2_2 x ng s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XM2_3 x ng s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XM2_4 x ng s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XM2_5 x ng s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XM2_6 x ng s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XM2_7 x ng s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XM2_8 x ng s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XM2_9 x ng s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XM2_10 x ng s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XM2_11 x ng s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XM2_12 x ng s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XM2_13 x ng s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XM2_14 x ng s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XM2_15 x ng s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XMD_0 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XMD_1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XMD_2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XMD_3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XMD_4 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XMD_5 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XMD_6 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XMD_7 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XMD_8 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XMD_9 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XMD_10 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XMD_11 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XMD_12 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XMD_13 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XMD_14 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XMD_15 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XMD_16 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XMD_17 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XMD_18 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XMD_19 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XMD_20 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XMD_21 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XMD_22 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XMD_23 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XMD_24 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XMD_25 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XMD_26 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XMD_27 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XM2C pg vc x vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
XMCD_0 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
XMCD_1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
XP1_0_0 P1_0_s0 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XP1_0_1 y1 pg P1_0_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XP1_1_0 P1_1_s0 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XP1_1_1 y1 pg P1_1_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XP2_0_0 P2_0_s0 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XP2_0_1 y2 pg P2_0_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XP2_1_0 P2_1_s0 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XP2_1_1 y2 pg P2_1_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPS0_0_0 PS0_0_s0 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPS0_0_1 ys0 pg PS0_0_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPS0_1_0 PS0_1_s0 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPS0_1_1 ys0 pg PS0_1_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPS1_0_0 PS1_0_s0 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPS1_0_1 ys1 pg PS1_0_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPS1_1_0 PS1_1_s0 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPS1_1_1 ys1 pg PS1_1_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPF_0_0 PF_0_s0 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPF_0_1 yf pg PF_0_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPF_1_0 PF_1_s0 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPF_1_1 yf pg PF_1_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_0_0 PD_0_s0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_0_1 vdd vdd PD_0_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_1_0 PD_1_s0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_1_1 vdd vdd PD_1_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_2_0 PD_2_s0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_2_1 vdd vdd PD_2_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_3_0 PD_3_s0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_3_1 vdd vdd PD_3_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_4_0 PD_4_s0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_4_1 vdd vdd PD_4_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_5_0 PD_5_s0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_5_1 vdd vdd PD_5_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_6_0 PD_6_s0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_6_1 vdd vdd PD_6_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_7_0 PD_7_s0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_7_1 vdd vdd PD_7_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_8_0 PD_8_s0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_8_1 vdd vdd PD_8_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_9_0 PD_9_s0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_9_1 vdd vdd PD_9_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_10_0 PD_10_s0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_10_1 vdd vdd PD_10_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_11_0 PD_11_s0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_11_1 vdd vdd PD_11_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_12_0 PD_12_s0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_12_1 vdd vdd PD_12_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_13_0 PD_13_s0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_13_1 vdd vdd PD_13_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_14_0 PD_14_s0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_14_1 vdd vdd PD_14_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_15_0 PD_15_s0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_15_1 vdd vdd PD_15_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_16_0 PD_16_s0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_16_1 vdd vdd PD_16_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_17_0 PD_17_s0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XPD_17_1 vdd vdd PD_17_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
XP1C pg pc y1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XP2C ng pc y2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XPS0C isrc0 pc ys0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XPS1C isrc1 pc ys1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XPFC nd pc yf vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XPVC_0 PVC_s0 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20
XPVC_1 vc pg PVC_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20
XNB2 vc vc nb1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XNB1 nb1 nb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4
XNPC pc nb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4
XPB pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_0 PU_s0 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_1 PU_s1 vss PU_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_2 PU_s2 vss PU_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_3 PU_s3 vss PU_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_4 PU_s4 vss PU_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_5 PU_s5 vss PU_s4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_6 PU_s6 vss PU_s5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_7 PU_s7 vss PU_s6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_8 PU_s8 vss PU_s7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_9 PU_s9 vss PU_s8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_10 PU_s10 vss PU_s9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_11 PU_s11 vss PU_s10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_12 PU_s12 vss PU_s11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_13 PU_s13 vss PU_s12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_14 PU_s14 vss PU_s13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_15 PU_s15 vss PU_s14 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_16 PU_s16 vss PU_s15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_17 PU_s17 vss PU_s16 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_18 PU_s18 vss PU_s17 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_19 PU_s19 vss PU_s18 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_20 PU_s20 vss PU_s19 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_21 PU_s21 vss PU_s20 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_22 PU_s22 vss PU_s21 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_23 PU_s23 vss PU_s22 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_24 PU_s24 vss PU_s23 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_25 PU_s25 vss PU_s24 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_26 PU_s26 vss PU_s25 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_27 PU_s27 vss PU_s26 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_28 PU_s28 vss PU_s27 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_29 PU_s29 vss PU_s28 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_30 PU_s30 vss PU_s29 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPU_31 j vss PU_s30 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPA j k vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XNS j ng vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=8
XPK_0 PK_s0 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPK_1 PK_s1 pg PK_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPK_2 PK_s2 pg PK_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPK_3 PK_s3 pg PK_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPK_4 PK_s4 pg PK_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XPK_5 k pg PK_s4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XMA_0 MA_s0 ng s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8
XMA_1 k ng MA_s0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8
XCK vss k vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1.5
XNKG vdd j ng vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XNKV vdd j vc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XNKC pc j vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XNSU pg j nsd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
XNSD nsd nsd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
.ends
