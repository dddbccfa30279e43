* Picquad input network

* The bottom plate (c1) of each coupling capacitor faces the pin, where the
* 50 ohm source swamps its substrate capacitance.
.subckt input_network RFP RFN LOP LON gp gn lp ln bgp bgn blp bln VSS gsel

* RF coupling
* 3 pF against the pair's gate costs 0.5 dB
XCrp gp RFP sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XCrn gn RFN sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* LO delay
* The pole at the quad source makes the RF path lag, so the LO is delayed
* to match in two poles: the driver's 50 ohm into a shunt capacitor at the
* pin, then this resistor into the quad gates. Two short poles give the
* delay with less LO loss than one long one, sized at slow_hot where the
* RF lag is largest.
XCsp LOP VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCsn LON VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XRdlp LOP lpd sky130_fd_pr__res_generic_po w=1 l=4.25
XRdln LON lnd sky130_fd_pr__res_generic_po w=1 l=4.25

* second range LO delay
* Half the quad current lowers the quad source's pole, so the RF lags more
* and a switched shunt at each LO pin adds delay in the second range.
XCs2p LOP lsp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCs2n LON lsn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XMs2p lsp gsel VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.3
XMs2n lsn gsel VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.3

* LO coupling
* 0.9 pF against about 0.3 pF of quad gates and wiring; a larger one loads
* vlo_cm and slows the start-up more than it raises the LO swing
XClp lp lpd sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCln ln lnd sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* gate bias
* 5 kohm, so the gates follow vrf_cm and vlo_cm within some 20 ns at
* power-up; the coupling capacitors still bypass them far below the RF.
* The far ends (bgp bgn blp bln) reach vrf_cm and vlo_cm through the
* testmux, which opens them in test mode.
XRbrp bgp gp VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRbrn bgn gn VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRblp blp lp VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRbln bln ln VSS sky130_fd_pr__res_high_po w=0.69 l=10

* estimated wiring
Cw_rfp RFP VSS 15f
Cw_rfn RFN VSS 15f
Cw_lop LOP VSS 15f
Cw_lon LON VSS 15f
Cw_lpd lpd VSS 5f
Cw_lnd lnd VSS 5f
.ends input_network
