# A plain WTV core: M1 is nfet_01v8_lvt, M2 the native nfet_03v3_nvt, m = m' = 1.
set design [dict create cell wtv_core m 1 m_prime 1]
dict set design m1_unit {type nfet_01v8_lvt w 4 l 8}
dict set design nmos_unit {type nfet_03v3_nvt w 5 l 0.9}
dict set design pmos_unit {type pfet_01v8_lvt w 1 l 16}
dict set design resistor {type res_xhigh_po w 0.69 l 1500}
