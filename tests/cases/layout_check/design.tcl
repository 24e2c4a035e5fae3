# Design of the layout check's test cases (tests/layout_check_test.py): one array
# of nfet_01v8 units, three groups in a Latin square inside a ring of dummies.
set design {cell lc_cell}
dict set design lc_unit {type nfet_01v8 w 1 l 0.5}
dict set design arrays {
    lc_n {
        unit lc_unit
        rows {
            {A B C}
            {C A B}
            {B C A}
        }
    }
}
