# The plain core of tests/fixtures/wmf_core.sp: no cascodes, one res_xhigh_po.
set design [dict create cell plain_core m 16 m_prime 2]
dict set design nmos_unit {type nfet_01v8_lvt w 4 l 8}
dict set design pmos_unit {type pfet_01v8_lvt w 1 l 16}
dict set design resistor {type res_xhigh_po w 0.69 l 220}
