# Written by furrow size (lib/furrow/size.tcl) from tests/cases/plain_spec.tcl on fits/sky130.
set design {cell plain_core target 100e-9 m 8 m_prime 2}
dict set design nmos_unit {type nfet_01v8_lvt w 4 l 4}
dict set design pmos_unit {type pfet_01v8_lvt w 1 l 8}
dict set design resistor {type res_xhigh_po w 0.69 l 146.873}
