# Written by furrow size (lib/furrow/size.tcl) from cells/wmf_ref/spec.tcl on fits/sky130.
set design {cell wmf_ref target 100e-9 m 16 m_prime 1}
dict set design nmos_unit {type nfet_01v8_lvt w 4 l 8}
dict set design pmos_unit {type pfet_01v8_lvt series 2 current 50e-9 w 3 l 20}
dict set design cascode_n {type nfet_01v8_lvt w 4 l 4}
dict set design cascode_p {type pfet_01v8_lvt w 4 l 2}
dict set design pmos_groups {P1 2 P2 2 PS0 2 PS1 2 PF 2}
dict set design sink_unit {type nfet_01v8_lvt w 4 l 20 series 2}
dict set design sink_groups {ND 2 NS0 2 NS1 2}
dict set design bias {
    pvc {type pfet_01v8_lvt w 1.5 l 20 series 2}
    nb2 {type nfet_01v8_lvt w 1 l 4}
    nb1 {type nfet_01v8_lvt w 16 l 4}
    npc {type nfet_01v8_lvt w 16 l 4}
    pb  {type pfet_01v8_lvt w 0.42 l 20}
}
dict set design startup {
    pu   {type pfet_01v8_lvt w 0.42 l 20 series 32}
    pa   {type pfet_01v8_lvt w 1 l 1}
    ns   {type nfet_01v8_lvt w 6 l 8}
    pk   {type pfet_01v8_lvt w 0.42 l 20 series 6}
    ma   {type nfet_01v8_lvt w 1 l 8 series 2}
    ck   {type nfet_01v8_lvt w 1.5 l 1.5}
    kng  {type nfet_01v8_lvt w 1 l 0.5}
    kvc  {type nfet_01v8_lvt w 1 l 0.5}
    kpc  {type nfet_01v8_lvt w 0.42 l 1}
    nsd  {type nfet_01v8_lvt w 0.42 l 4}
    nsu  {type nfet_01v8_lvt w 0.42 l 4}
}
dict set design trim {unit {type res_xhigh_po_0p69 l 4.69} fixed 45 bits 5 switch {type nfet_01v8 w 8 l 0.15}}
dict set design arrays {
    core_n {
        unit nmos_unit
        rows {
            {D  M2 M2 M2 M2 M2 D}
            {M2 M2 M2 M1 M2 M2 M2}
            {D  M2 M2 M2 M2 M2 D}
        }
    }
    mirror_p {
        unit pmos_unit
        rows {
            {P1 P2 PS0 PS1 PF}
            {PF PS1 PS0 P2 P1}
        }
    }
    sink_n {
        unit sink_unit
        ring 0
        rows {
            {D   D   D   D   D}
            {D   ND  NS0 NS1 D}
            {D   NS1 NS0 ND  D}
            {D   D   D   D   D}
        }
    }
    trim_r {
        unit trim
        ring 0
        matched {}
        rows {
            {D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D}
            {D  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  D}
            {D  D  D  T0 T1 T1 T2 T2 T2 T2 T3 T3 T3 T3 T3 T3 T3 T3 T4 T4 T4 T4 T4 T4 T4 T4 T4 T4 T4 T4 T4 T4 T4 T4 F  F  F  F  F  F  D}
            {D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D}
        }
    }
}
