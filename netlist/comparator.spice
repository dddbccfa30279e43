* StrongARM comparator

.subckt comparator VDD VSS inp inn clk dec

* Invert clock
* hvt pull-up: it only starts the reset, and leaks little with clk held high
Xclkp clkb clk VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pulls clkb down at the strobe's edge: tail gate and four reset gates, about 30 fF
Xclkn clkb clk VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Tail switch
* wide enough that a weak-inversion pair loses little gate drive at a 1.2 V common mode
* narrow enough to hold the pair near gm/ID 10 at a 0.6 V common mode (offset)
Xtail tail clkb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Input filter
* averages a pulse stream over about 10 ns, so a strobe between pulses
* reads the bit and not the last pulse's tail; it also keeps the kickback
* off the buffer outputs and the LO ripple off the pair
* 25 kohm at the characterised 0.69 um width, with 200 fF and the pair's gate
XRfp inp fp VSS sky130_fd_pr__res_high_po w=0.69 l=52
XRfn inn fn VSS sky130_fd_pr__res_high_po w=0.69 l=52
XCfp fp VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCfn fn VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Input pair
* lvt: at ss, 1.62 V and -40 C a 1.2 V common mode leaves 0.4 V of gate drive
* 105 um2 a device: the lvt Avt of 10.9 mV um gives 1.5 mV of pair sigma
* about 180 fF a side with the clock still
Xinp xn fp tail VDD sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
Xinn xp fn tail VDD sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3

* Cross-coupled latch
* lvt PMOS conducts once xn reaches about 0.5 V at the slow corner
* L=0.5 for matching and for leakage with clk held high (L=0.35 leaks 0.2 uA/um at fast)
Xlatpn on op xn VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlatpp op on xp VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* minimum: the gain of the pair and the PMOS divides their offset by about 30
Xlatnn on op VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlatnp op on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reset switches
* pull the latch and pair drains to VSS while clk is low, within 3 ns at slow
Xrstxn xn clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrstxp xp clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrston on clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrstop op clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NOR set-reset latch
* op rises when inp is above inn and sets the latch
* both latch nodes drive the outer input of a NOR, so they see equal loads
* standard NMOS inputs: their threshold sits above the common rise of op and on
Xs1p s1 op VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs2p qb q s1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs1n qb op VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xs2n qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xr1p r1 on VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xr2p q qb r1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xr1n q on VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xr2n q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Buffer decision
Xdecp dec qb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdecn dec qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Wire estimates
* the pair is two rows of thirty 10 um fingers, about 30 um long
Cwtail tail VSS 10f
Cwfp fp VSS 4f
Cwfn fn VSS 4f
Cwxn xn VSS 6f
Cwxp xp VSS 6f
Cwon on VSS 3f
Cwop op VSS 3f
Cwclkb clkb VSS 8f
Cwq q VSS 2f
Cwqb qb VSS 2f
Cwdec dec VSS 3f

.ends comparator
