* The cells of bench ramp
* cayda_array, extracted by Magic
.subckt cayda_array VDD VSS
.ends
