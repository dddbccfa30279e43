* Picquad stand-in for the selftest bench tests

.include selftest_logic.spice

* Stand in for the kit's resistor that the bench's current sense uses
.subckt sky130_fd_pr__res_high_po_5p73 r0 r1 sub l=1
r1 r0 r1 {100*l}
.ends

.subckt picquad VDD VSS IREF RFP RFN LOP LON OUTP OUTN TCLK TRST_N TEST
+ SIG3 SIG2 SIG1 SIG0 PASS DONE DEC GSEL
xlogic VDD VSS TCLK TRST_N TEST comparator_dec test_en rf_pol lo_pol comp_clk
+ SIG3 SIG2 SIG1 SIG0 PASS DONE DEC selftest_logic

* Load the pins
rrefload IREF VSS 30k
rgsel GSEL VSS 100k
routpa VDD OUTP 9k
routpb OUTP VSS 10k
* OUTP sits above OUTN, and further above with GSEL high, as the DC gain
* step after DONE reads
bgsel gdrive VSS V = 0.9 + 0.5*v(GSEL)
rgselout gdrive OUTP 20k
routna VDD OUTN 10k
routnb OUTN VSS 10k

* Hold the nets that the bench reads at fixed levels
rrfa VDD vrf_cm 10k
rrfb vrf_cm VSS 10k
rloa VDD vlo_cm 5k
rlob vlo_cm VSS 10k
rgp vrf_cm gp 1k
rgn vrf_cm gn 1k
rlp vlo_cm lp 1k
rln vlo_cm ln 1k
ropa VDD op 4k
ropb op VSS 10k
rona VDD on 4k
ronb on VSS 10k

* Decide the quadrant sign on each strobe
asense [rf_pol lo_pol comp_clk] [d_rf_pol d_lo_pol d_comp_clk] standin_in
.model standin_in adc_bridge in_low={vdd/2} in_high={vdd/2}
asign [d_rf_pol d_lo_pol] d_sign standin_sign
.model standin_sign d_xnor
alatch d_sign d_comp_clk null null d_dec null standin_latch
.model standin_latch d_dff
adec [d_dec] [comparator_dec] standin_out
.model standin_out dac_bridge out_high={vdd} t_rise=100p t_fall=100p
.ends
