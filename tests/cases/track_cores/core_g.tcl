# Tracking core g: both units at the fitted width and at fitted lengths. Resistor for about 100 nA at tt and 1.5 V.
set design [dict create cell plain_core m 8 m_prime 1]
dict set design nmos_unit {type nfet_01v8_lvt w 4 l 2}
dict set design pmos_unit {type pfet_01v8_lvt w 4 l 4}
dict set design resistor {type res_xhigh_po w 0.69 l 220.2}
