* Stand-in for an extracted wmf_trim that ngspice cannot read
.subckt wmf_trim s vss trim4 trim3 trim2 trim1 trim0
X0 s r0 vss sky130_fd_pr__res_xhigh_po_0p69 l=
.ends
