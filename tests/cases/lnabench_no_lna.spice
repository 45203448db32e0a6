* lnabench_no_lna.spice  A netlist without the lna subcircuit

.subckt lna_core in out vdd vss en trim1 trim0
Rseries in out 50
.ends
