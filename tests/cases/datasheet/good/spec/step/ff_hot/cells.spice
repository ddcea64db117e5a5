* The cells of bench step
.subckt cayda_array VDD VSS
.ends
