# Tracking core f: both units at the widest width and the longest length. Resistor for about 300 nA at tt and 1.5 V.
set design [dict create cell plain_core m 4 m_prime 1]
dict set design nmos_unit {type nfet_01v8_lvt w 20 l 20}
dict set design pmos_unit {type pfet_01v8_lvt w 20 l 20}
dict set design resistor {type res_xhigh_po w 0.69 l 55.9}
