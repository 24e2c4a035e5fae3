# Tracking core a: both units at the narrowest width, a short nfet and the longest pfet. Resistor for about 40 nA at tt and 1.5 V.
set design [dict create cell plain_core m 8 m_prime 1]
dict set design nmos_unit {type nfet_01v8_lvt w 0.42 l 0.5}
dict set design pmos_unit {type pfet_01v8_lvt w 0.42 l 20}
dict set design resistor {type res_xhigh_po w 0.69 l 573}
