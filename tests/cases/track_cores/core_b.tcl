# Tracking core b: widths and lengths between the fitted ones. Resistor for about 100 nA at tt and 1.5 V.
set design [dict create cell plain_core m 8 m_prime 2]
dict set design nmos_unit {type nfet_01v8_lvt w 1 l 1.5}
dict set design pmos_unit {type pfet_01v8_lvt w 2 l 6}
dict set design resistor {type res_xhigh_po w 0.69 l 161.5}
