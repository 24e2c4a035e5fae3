# Deep weak inversion with no channel-length modulation and no body effect,
# for the reduction of the general solver to eq. (13). Not a kit fit.
set fit {
    kit sky130
    corner tt
    temp 27
    u_t 0.0258649
    v_ref 0.9
    mos {
        nfet_01v8_lvt {
            polarity n
            widths {
                4 {
                    lengths {
                        8 {vt0 1.1 n0 1.05 gamma 0.0 phi 0.8 is 100.0 is_square 200.0 k 1.0 theta 0.0 n_ic 0.0}
                    }
                }
            }
        }
        pfet_01v8_lvt {
            polarity p
            widths {
                4 {
                    lengths {
                        8 {vt0 1.1 n0 1.05 gamma 0.0 phi 0.8 is 100.0 is_square 200.0 k 1.0 theta 0.0 n_ic 0.0}
                    }
                }
            }
        }
    }
    switch {}
    res {
        res_xhigh_po {0.69 {r_length 1000.0 r_ends 0.0 sheet 690.0 head 0.0}}
    }
    avt {}
}
