# Tracking core d: units wider than the fitted width, lengths between the fitted ones. Resistor for about 200 nA at tt and 1.5 V.
set design [dict create cell plain_core m 16 m_prime 2]
dict set design nmos_unit {type nfet_01v8_lvt w 6 l 6}
dict set design pmos_unit {type pfet_01v8_lvt w 6 l 3}
dict set design resistor {type res_xhigh_po w 0.69 l 113.9}
