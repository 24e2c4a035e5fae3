# The cell of design.tcl with its ring of dummies given as rows and columns of D
# (ring 0), as sink_n and trim_r of wmf_ref give theirs.
set design {cell lc_cell}
dict set design lc_unit {type nfet_01v8 w 1 l 0.5}
dict set design arrays {
    lc_n {
        unit lc_unit
        ring 0
        rows {
            {D D D D D}
            {D A B C D}
            {D C A B D}
            {D B C A D}
            {D D D D D}
        }
    }
}
