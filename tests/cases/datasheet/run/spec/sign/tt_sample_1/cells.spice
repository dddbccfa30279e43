* The cells of bench sign
* gilbert_core
.subckt gilbert_core VDD VSS gp gn lp ln op on vbp vbpc
.ends
