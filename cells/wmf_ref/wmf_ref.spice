* Written by furrow netlist (lib/furrow/netlist.tcl) from cells/wmf_ref/design.tcl. Top level.
.subckt wmf_ref vdd vss trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1
Xcore vdd vss s nd vc isrc0 isrc1 wmf_core
Xtrim s vss trim4 trim3 trim2 trim1 trim0 wmf_trim
Xsink vss nd vc isnk0 isnk1 wmf_sink
.ends
