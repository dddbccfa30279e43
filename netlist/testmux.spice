* Test level mux

* In test mode a divider for each pair hangs from a test-only copy of its
* bias node, and transmission gates connect the divider taps to the gates.
* Each copy is a one-stage buffer: a low-threshold pair compares the bias
* node with the divider's mid tap, and its mirror feeds the divider, which
* returns through the pair's second device. The same mode opens the gate
* bias resistors at their far ends (bgp bgn blp bln), so no tap current
* reaches vrf_cm or vlo_cm.
* With test_en low nothing here draws current.
.subckt testmux VDD VSS test_en rf_pol lo_pol vrf_cm vlo_cm vtn gp gn lp ln
+ bgp bgn blp bln

* Invert controls
Xtenp test_enb test_en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtenn test_enb test_en VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrfpolp rf_polb rf_pol VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrfpoln rf_polb rf_pol VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xlopolp lo_polb lo_pol VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlopoln lo_polb lo_pol VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Close the gate bias resistors in normal mode
* Native NMOS with low-threshold PMOS: at 1.62 V and -40 C a low-threshold
* NMOS at 0.9 V has some 50 kohm, the native device 0.6 kohm
Xfgpn bgp test_enb vrf_cm VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfgpp bgp test_en vrf_cm VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfgnn bgn test_enb vrf_cm VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfgnp bgn test_en vrf_cm VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xflpn blp test_enb vlo_cm VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xflpp blp test_en vlo_cm VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xflnn bln test_enb vlo_cm VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xflnp bln test_en vlo_cm VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Switch the test reference
* one copy of the bias's vtn diode, about 3.3 uA; pgate sits at VDD when off
Xrefsnk nref vtn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrefen pgate test_en nref VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrefoff pgate test_en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpref pgate pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpn ngate pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Bias the buffer tails
* 0.8 uA/um, weak inversion, so the RF tail saturates 0.25 V above VSS
Xnref ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnoff ngate test_enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 20 uA a tail
Xtrf rf_s ngate VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.6 ps=48.6
Xtlo lo_s ngate VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.6 ps=48.6

* Copy vrf_cm to the RF mid tap
* The gates' 1 to 3.5 pF behind the switches set the buffer's dominant pole.
* low threshold, so the tail keeps 0.25 V below vrf_cm at the slow corner;
* L 4 in the pair and mirror holds the copy within 3.5 mV at every corner
Xcrf1 rf_d vrf_cm rf_s VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
Xcrf2 rf_lo rf_mid rf_s VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
Xmrf1 rf_d rf_d VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
Xmrf2 rf_hi rf_d VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6

* RF divider
* 1.25 kohm a half at about 10 uA, taps about 12 mV either side of
* vrf_cm, so the pair's signal current stays below the second range's
* quad current and the test output follows the range's gain
XRrfh rf_hi rf_mid VSS sky130_fd_pr__res_high_po w=0.69 l=1.6
XRrfl rf_mid rf_lo VSS sky130_fd_pr__res_high_po w=0.69 l=1.6

* Copy vlo_cm to the LO mid tap
Xclo1 lo_d vlo_cm lo_s VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
Xclo2 lo_lo lo_mid lo_s VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
Xmlo1 lo_d lo_d VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
Xmlo2 lo_hi lo_d VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6

* LO divider
* 17 kohm a half at about 10 uA, taps 0.15 to 0.19 V either side of vlo_cm
XRloh lo_hi lo_mid VSS sky130_fd_pr__res_high_po w=0.69 l=35
XRlol lo_mid lo_lo VSS sky130_fd_pr__res_high_po w=0.69 l=35

* Select the RF polarity
* rf_a feeds gp and rf_b feeds gn; rf_pol low puts gp high.
* Native NMOS, as in the gate switches; 4 um, about 0.6 kohm
Xrahn rf_a rf_polb rf_hi VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrahp rf_a rf_pol rf_hi VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xraln rf_a rf_pol rf_lo VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xralp rf_a rf_polb rf_lo VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrbln rf_b rf_polb rf_lo VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrblp rf_b rf_pol rf_lo VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrbhn rf_b rf_pol rf_hi VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrbhp rf_b rf_polb rf_hi VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Select the LO polarity
* lo_a feeds lp and lo_b feeds ln; lo_pol low puts lp high
Xlahn lo_a lo_polb lo_hi VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlahp lo_a lo_pol lo_hi VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlaln lo_a lo_pol lo_lo VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlalp lo_a lo_polb lo_lo VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlbln lo_b lo_polb lo_lo VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlblp lo_b lo_pol lo_lo VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlbhn lo_b lo_pol lo_hi VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlbhp lo_b lo_polb lo_hi VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Connect the taps to the gates
* Least native width, about 2.5 kohm at every corner, which settles a 3.5 pF
* RF gate in some 20 ns; about 1 fF at each gate when off
Xgpn gp test_en rf_a VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgpp gp test_enb rf_a VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgnn gn test_en rf_b VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgnp gn test_enb rf_b VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlpn lp test_en lo_a VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlpp lp test_enb lo_a VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlnn ln test_en lo_b VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlnp ln test_enb lo_b VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire estimates
Cwgp gp VSS 1f
Cwgn gn VSS 1f
Cwlp lp VSS 1f
Cwln ln VSS 1f
Cwbgp bgp VSS 2f
Cwbgn bgn VSS 2f
Cwblp blp VSS 2f
Cwbln bln VSS 2f
Cwrfa rf_a VSS 5f
Cwrfb rf_b VSS 5f
Cwloa lo_a VSS 5f
Cwlob lo_b VSS 5f
.ends testmux
