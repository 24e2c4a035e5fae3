* Stand-in for an extracted wmf_core that ngspice cannot read
.subckt wmf_core vdd vss s nd vc isrc0 isrc1
X0 vdd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=
.ends
