# Default spec of wmf_ref for furrow size. The sizer picks the core units and
# the trim unit; the template carries the rest of the design unchanged.

set spec [dict create cell wmf_ref target 100e-9 corners {tt ss ff sf fs}]
dict set spec nominal {corner tt vdd 1.5}
dict set spec vdd {1.2 1.8 0.1}

# DESIGN TARGETS
# Untrimmed core current at code 16 over corners and supply, and the other
# rows of the core as the solver sees them.
dict set spec targets {i_low 97e-9 i_high 103e-9 s_max 0.03 headroom 0.05 sigma 0.03 supply_current 0.7e-6}

# GRID
dict set spec grid {
    m {16}
    m_prime {1}
    nmos {type nfet_01v8_lvt w {4 6} l {8}}
    pmos {type pfet_01v8_lvt w {3} l {20} series 2 current 50e-9}
}

# TEMPLATE
dict set spec template cascode_n {type nfet_01v8_lvt w 4 l 4}
dict set spec template cascode_p {type pfet_01v8_lvt w 4 l 2}
dict set spec template pmos_groups {P1 2 P2 2 PS0 2 PS1 2 PF 2}
dict set spec template sink_unit {type nfet_01v8_lvt w 4 l 20 series 2}
dict set spec template sink_groups {ND 2 NS0 2 NS1 2}

# CASCODE BIAS
dict set spec template bias {
    pvc {type pfet_01v8_lvt w 1.5 l 20 series 2}
    nb2 {type nfet_01v8_lvt w 1 l 4}
    nb1 {type nfet_01v8_lvt w 16 l 4}
    npc {type nfet_01v8_lvt w 16 l 4}
    pb  {type pfet_01v8_lvt w 0.42 l 20}
}

# START-UP
# The latch node j is high while armed (doc/startup.rst). PU, a few nA always on, arms it statically, and PA
# arms it hard while the sense node k is low. PK, a copy of P1 (1/43), pulls k up; MA, a copy of the M2 array
# with its source on s (1/128), pulls it down, so k rises only once M2 carries less than about three times
# M1's current, near 60% of the running current at every corner. NS, 1.5 times M1, then releases j against
# PU. While j is high, the followers NKG and NKV lift ng and vc, NKC pulls the cascode bias pc down, and NSU
# pulls pg down onto the diode NSD, which stops pg a threshold above vss, so that x keeps its voltage and MA
# still sees the real s. NSD sits below NSU: with the diode on pg, the node between the two floated on
# leakage alone and the operating point of the extracted block at sf and -7 C did not converge.
dict set spec template startup {
    pu   {type pfet_01v8_lvt w 0.42 l 20 series 32}
    pa   {type pfet_01v8_lvt w 1 l 1}
    ns   {type nfet_01v8_lvt w 6 l 8}
    pk   {type pfet_01v8_lvt w 0.42 l 20 series 6}
    ma   {type nfet_01v8_lvt w 1 l 8 series 2}
    ck   {type nfet_01v8_lvt w 1.5 l 1.5}
    kng  {type nfet_01v8_lvt w 1 l 0.5}
    kvc  {type nfet_01v8_lvt w 1 l 0.5}
    kpc  {type nfet_01v8_lvt w 0.42 l 1}
    nsd  {type nfet_01v8_lvt w 0.42 l 4}
    nsu  {type nfet_01v8_lvt w 0.42 l 4}
}

# TRIM
# Code 16 leaves 15 trim units in, so R(16) = 60 units and one unit is R(16)/60.
dict set spec template trim {
    unit {type res_xhigh_po_0p69 l 4.54}
    fixed 45
    bits 5
    switch {type nfet_01v8 w 8 l 0.15}
}

# ARRAYS
# Slot names are groups, D is a dummy. A ring of dummies is added around each array
# that does not say ring 0, and sink_n and trim_r give theirs as rows and columns of D.
# The units of trim_r form one chain from s down to vss, along the first inner row
# from the left, back along the next row, and so on. Spare D slots may follow the
# chain's end. F is a fixed unit and TB a unit of the segment of bit B. `matched`
# lists the groups whose centroids tools/layout_check holds together (every group
# but D if it is not given). trim_r holds none: its segments are of 1 to 16 units
# and are trimmed per part, so only its end dummies are held (see doc/layout.rst).
dict set spec template arrays {
    core_n {
        unit nmos_unit
        rows {
            {D  M2 M2 M2 M2 M2 D}
            {M2 M2 M2 M1 M2 M2 M2}
            {D  M2 M2 M2 M2 M2 D}
        }
    }
    mirror_p {
        unit pmos_unit
        rows {
            {P1 P2 PS0 PS1 PF}
            {PF PS1 PS0 P2 P1}
        }
    }
    sink_n {
        unit sink_unit
        ring 0
        rows {
            {D   D   D   D   D}
            {D   ND  NS0 NS1 D}
            {D   NS1 NS0 ND  D}
            {D   D   D   D   D}
        }
    }
    trim_r {
        unit trim
        ring 0
        matched {}
        rows {
            {D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D}
            {D  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  F  D}
            {D  D  D  T0 T1 T1 T2 T2 T2 T2 T3 T3 T3 T3 T3 T3 T3 T3 T4 T4 T4 T4 T4 T4 T4 T4 T4 T4 T4 T4 T4 T4 T4 T4 F  F  F  F  F  F  D}
            {D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D}
        }
    }
}
