* Picquad blocks without the logic

* The top's blocks placed at bench level with the test controls held low,
* so a bench can hold or probe the nets between them. The including deck
* supplies VDD, IREF, the pins' sources and anything it adds on the nets.

* gain range, first unless a row sets gsel
.param gsel=0
Vgsel GSEL 0 {gsel*vdd}
Xbias VDD 0 IREF vrf_cm vlo_cm vbp vbpc vbn vtn rs GSEL gsel_buf gselb vbh bias
Xinput RFP RFN LOP LON gp gn lp ln bgp bgn blp bln 0 gsel_buf input_network
Xmux VDD 0 0 0 0 vrf_cm vlo_cm vtn gp gn lp ln bgp bgn blp bln testmux
Xcore VDD 0 gp gn lp ln op on vbp vbpc rs vbh gsel_buf gilbert_core
Xlpf op on bp bn 0 gselb lowpass
Xbuf VDD 0 bp bn OUTP OUTN vbn buffer
Xcomp VDD 0 OUTP OUTN 0 comp_dec comparator

* output load
Coutp OUTP 0 250f
Coutn OUTN 0 250f
