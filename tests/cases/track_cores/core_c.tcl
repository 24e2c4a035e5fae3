# Tracking core c: widths and lengths between the fitted ones, m = 4. Resistor for about 50 nA at tt and 1.5 V.
set design [dict create cell plain_core m 4 m_prime 1]
dict set design nmos_unit {type nfet_01v8_lvt w 2.5 l 3}
dict set design pmos_unit {type pfet_01v8_lvt w 1.5 l 12}
dict set design resistor {type res_xhigh_po w 0.69 l 300}
