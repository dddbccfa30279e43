* Picquad GSEL drive

* A sky130_fd_sc_hd__buf_1 on VDD and VSS holds GSEL, as a logic cell
* does. Its input is gsel times VDD, so it follows a supply ramp.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
Egin gin 0 VDD 0 {gsel}
Xgcell gin 0 0 VDD VDD GSEL sky130_fd_sc_hd__buf_1
