* Picquad top level

.include selftest_logic.spice

.subckt picquad VDD VSS IREF RFP RFN LOP LON OUTP OUTN TCLK TRST_N TEST SIG3 SIG2 SIG1 SIG0 PASS DONE DEC GSEL

* bias and gate networks
Xbias VDD VSS IREF vrf_cm vlo_cm vbp vbpc vbn vtn rs GSEL gsel_buf gselb vbh bias
Xinput RFP RFN LOP LON gp gn lp ln bgp bgn blp bln VSS gsel_buf input_network
Xmux VDD VSS test_en rf_pol lo_pol vrf_cm vlo_cm vtn gp gn lp ln bgp bgn blp bln testmux

* signal path
Xcore VDD VSS gp gn lp ln op on vbp vbpc rs vbh gsel_buf gilbert_core
Xlpf op on bp bn VSS gselb lowpass
Xbuf VDD VSS bp bn OUTP OUTN vbn buffer

* sign detection and self-test
Xcomp VDD VSS OUTP OUTN comp_clk comp_dec comparator
Xlogic VDD VSS TCLK TRST_N TEST comp_dec test_en rf_pol lo_pol comp_clk SIG3 SIG2 SIG1 SIG0 PASS DONE DEC selftest_logic
.ends picquad
