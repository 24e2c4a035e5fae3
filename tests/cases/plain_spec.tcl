# A plain WMF core of Fig. 4 (no cascodes, M2's bulk at vss) for the tracking proof.
set spec [dict create cell plain_core target 100e-9 corners {tt ss ff sf fs}]
dict set spec nominal {corner tt vdd 1.5}
dict set spec vdd {1.2 1.8 0.1}
dict set spec targets {i_low 85e-9 i_high 115e-9 s_max 0.25 headroom 0.05 sigma 0.04 supply_current 0.3e-6}
dict set spec grid {
    m {8 16}
    m_prime {1 2}
    nmos {type nfet_01v8_lvt w {2 4} l {4 8}}
    pmos {type pfet_01v8_lvt w {1 2} l {8 16}}
    resistor {type res_xhigh_po w 0.69}
}
