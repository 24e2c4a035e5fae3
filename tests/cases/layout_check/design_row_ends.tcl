# An array of ring 0 with dummies at its row ends only: its columns end in units.
set design {cell lc_cell}
dict set design lc_unit {type nfet_01v8 w 1 l 0.5}
dict set design arrays {
    lc_n {
        unit lc_unit
        ring 0
        rows {
            {D A B C D}
            {D C A B D}
            {D B C A D}
        }
    }
}
