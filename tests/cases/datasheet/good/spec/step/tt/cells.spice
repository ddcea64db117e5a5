* The cells of bench step
* cayda_array, extracted by Magic
.subckt cayda_array VDD VSS
.ends
