# Tracking core h: wide units at short lengths between the fitted ones. Resistor for about 400 nA at tt and 1.5 V.
set design [dict create cell plain_core m 16 m_prime 1]
dict set design nmos_unit {type nfet_01v8_lvt w 15 l 0.8}
dict set design pmos_unit {type pfet_01v8_lvt w 10 l 1.5}
dict set design resistor {type res_xhigh_po w 0.69 l 76.2}
