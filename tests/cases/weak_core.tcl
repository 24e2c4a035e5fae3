# A plain core for the deep weak inversion fits of tests/cases/weak_fits.
set design [dict create cell weak_core m 4 m_prime 2]
dict set design nmos_unit {type nfet_01v8_lvt w 4 l 8}
dict set design pmos_unit {type pfet_01v8_lvt w 4 l 8}
dict set design resistor {type res_xhigh_po w 0.69 l 376.4}
