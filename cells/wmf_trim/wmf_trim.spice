* Written by furrow netlist (lib/furrow/netlist.tcl) from cells/wmf_ref/design.tcl. Resistor and trim.
.subckt wmf_trim s vss trim4 trim3 trim2 trim1 trim0
XRF_0 s r0 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_1 r0 r1 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_2 r1 r2 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_3 r2 r3 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_4 r3 r4 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_5 r4 r5 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_6 r5 r6 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_7 r6 r7 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_8 r7 r8 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_9 r8 r9 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_10 r9 r10 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_11 r10 r11 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_12 r11 r12 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_13 r12 r13 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_14 r13 r14 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_15 r14 r15 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_16 r15 r16 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_17 r16 r17 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_18 r17 r18 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_19 r18 r19 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_20 r19 r20 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_21 r20 r21 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_22 r21 r22 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_23 r22 r23 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_24 r23 r24 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_25 r24 r25 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_26 r25 r26 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_27 r26 r27 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_28 r27 r28 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_29 r28 r29 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_30 r29 r30 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_31 r30 r31 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_32 r31 r32 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_33 r32 r33 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_34 r33 r34 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_35 r34 r35 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_36 r35 r36 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_37 r36 r37 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_38 r37 r38 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_39 r38 r39 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_40 r39 r40 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_41 r40 r41 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_42 r41 r42 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_43 r42 r43 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRF_44 r43 r44 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRT4_0 r44 r45 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRT4_1 r45 r46 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRT4_2 r46 r47 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRT4_3 r47 r48 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRT4_4 r48 r49 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRT4_5 r49 r50 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRT4_6 r50 r51 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRT4_7 r51 r52 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRT4_8 r52 r53 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRT4_9 r53 r54 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRT4_10 r54 r55 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRT4_11 r55 r56 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRT4_12 r56 r57 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRT4_13 r57 r58 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRT4_14 r58 r59 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRT4_15 r59 r60 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XNSW4 r44 trim4 r60 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
XRT3_0 r60 r61 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRT3_1 r61 r62 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRT3_2 r62 r63 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRT3_3 r63 r64 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRT3_4 r64 r65 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRT3_5 r65 r66 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRT3_6 r66 r67 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRT3_7 r67 r68 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XNSW3 r60 trim3 r68 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
XRT2_0 r68 r69 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRT2_1 r69 r70 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRT2_2 r70 r71 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRT2_3 r71 r72 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XNSW2 r68 trim2 r72 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
XRT1_0 r72 r73 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRT1_1 r73 r74 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XNSW1 r72 trim1 r74 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
XRT0_0 r74 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XNSW0 r74 trim0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
XRD_0 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_1 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_2 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_3 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_4 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_5 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_6 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_7 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_8 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_9 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_10 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_11 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_12 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_13 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_14 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_15 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_16 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_17 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_18 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_19 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_20 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_21 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_22 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_23 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_24 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_25 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_26 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_27 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_28 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_29 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_30 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_31 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_32 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_33 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_34 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_35 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_36 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_37 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_38 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_39 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_40 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_41 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_42 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_43 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_44 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_45 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_46 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_47 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_48 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_49 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_50 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_51 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_52 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_53 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_54 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_55 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_56 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_57 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_58 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_59 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_60 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_61 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_62 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_63 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_64 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_65 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_66 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_67 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_68 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_69 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_70 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_71 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_72 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_73 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_74 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_75 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_76 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_77 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_78 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_79 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_80 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_81 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_82 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_83 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_84 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_85 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_86 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
XRD_87 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.69
.ends
