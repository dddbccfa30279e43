* Picquad IF low-pass

* The first section is the core load with C1, so this block holds C1, the
* series resistors and C2. The poles sit near 500 and 600 MHz at the
* typical corner, by hand from these values and the 1.66 kohm loads.
.subckt lowpass op on bp bn VSS gselb

* first section
* 160 fF with the 1.66 kohm load and about 30 fF of quad drains. The
* second range's load is twice as large, so half of C1 is switched out
* there and the pole stays.
XC1p op VSS sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
XC1n on VSS sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
XC1sp op c1p sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
XC1sn on c1n sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
XM1sp c1p gselb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1sn c1n gselb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second section
* 2 kohm, at 1.41 um a characterised width, with 100 fF and the buffer gate
XR2p op bp VSS sky130_fd_pr__res_high_po w=1.41 l=8.5
XR2n on bn VSS sky130_fd_pr__res_high_po w=1.41 l=8.5
XC2p bp VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC2n bn VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* estimated wiring
Cw_bp bp VSS 5f
Cw_bn bn VSS 5f
.ends lowpass
