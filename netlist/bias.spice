* Picquad bias

* The replica is one part in 7.2 of a core half-cell at the core's own
* current densities and voltages. Its quad drain is the pair's gate
* (vrf_cm), so the loop sets vrf_cm until the replica quad carries the
* 54 uA pushed into it, and the core quad then carries 7.2 x 54 uA whatever
* the pair and bleed do.
.subckt bias VDD VSS IREF vrf_cm vlo_cm vbp vbpc vbn vtn rs GSEL gsel_buf gselb vbh

* reference diode
* 20 uA; long for mirror accuracy
XMn0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference sinks
* bleed reference and cascode bias branches, 40 uA each
XMn1 vbp IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XMn2 vbpc IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
* PMOS reference branch, 20 uA
XMn3 pref IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bleed reference
* a sixteenth of a core bleed at 40 uA; its drain is vbp through a
* cascode at the core cascodes' current density
XMbr vbr vbp VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMbrc vbp vbpc vbr VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* cascode gate
* 0.35 V across Rx holds the bleed sources 0.35 V out of the supply.
* The cascodes' bodies are on VDD, as in the core, so this diode carries
* the same body effect and vbpc follows it.
XRx VDD vcx VSS sky130_fd_pr__res_high_po w=1.41 l=36.7
XMcx vbpc vbpc vcx VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* PMOS reference diode
* 20 uA; long for mirror accuracy
XMpr pref pref VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2

* PMOS mirrors
* 14.5 uA into the replica quad
* The least quad current that keeps k above 1 at slow_hot and -40 C with
* the wiring resistance extracted, for the load's headroom at
* fast_low_supply; lengthened rather than narrowed, to keep its fingers.
XMp1 vrf_cm pref VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2.3 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
* 40 uA through Rlo into vlo_cm, and on into the replica quad
* four times the first build's current in a quarter of its resistance, so
* vlo_cm follows vrf_cm within some 20 ns at power-up
XMp2 vlo_cm pref VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 nf=4 ad=1.74 as=2.61 pd=13.2 ps=19.7
* 30 uA for the buffer sink reference
XMp3 vbn pref VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=2 nf=3 ad=0.87 as=1.74 pd=6.58 ps=13.2
* about 5 uA for the test level NMOS reference
XMp4 vtn pref VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LO common mode
* 40 uA in 5.2 kohm puts vlo_cm 0.21 V above vrf_cm
XRlo vlo_cm vrf_cm VSS sky130_fd_pr__res_high_po w=1.41 l=22

* replica half-cell
* one part in 7.2 of the core: pair, degeneration, bleed with cascode, both quad devices
XMrp rx vrf_cm rs VSS sky130_fd_pr__nfet_01v8 w=13.33 l=0.25 nf=2 ad=1.93 as=3.87 pd=13.9 ps=27.9
* its degeneration is drawn in the core, at rs
XMrb rbc vbp VDD VDD sky130_fd_pr__pfet_01v8 w=11.11 l=0.5 nf=1 ad=3.22 as=3.22 pd=22.8 ps=22.8
XMrbc rx vbpc rbc VDD sky130_fd_pr__pfet_01v8 w=3.33 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.24 ps=7.24
XMrq vrf_cm vlo_cm rx VSS sky130_fd_pr__nfet_01v8 w=11.11 l=0.15 nf=2 ad=1.61 as=3.22 pd=12.3 ps=24.7
* second bleed section, one part in 7.2 of the core's
XMrb2 rbc vbh VDD VDD sky130_fd_pr__pfet_01v8 w=5.56 l=0.65 nf=1 ad=1.61 as=1.61 pd=12.1 ps=12.1

* second range sink
* A copy of the replica's second bleed section, with its cascode, is
* mirrored out of vrf_cm, so the replica quad carries less by what that
* section adds and the pair current stays. In the first range vbh is at
* VDD and the whole branch is off, so no switch sits in it.
XMsb sbc vbh VDD VDD sky130_fd_pr__pfet_01v8 w=5.56 l=0.65 nf=1 ad=1.61 as=1.61 pd=12.1 ps=12.1
XMsbc snd vbpc sbc VDD sky130_fd_pr__pfet_01v8 w=3.33 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.24 ps=7.24
* long for mirror accuracy, since the error lands 7.2 times on the quad
XMsd snd snd VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2
XMsk vrf_cm snd VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2

* range select
* The pin GSEL drives only XMgi1 and XMgi2. Its buffered copy gsel_buf and
* gselb drive the core's load shunts, the lowpass and the LO delay; node
* names ignore case, so the copy must not be called gsel. vbh follows vbp
* through a transmission gate in the second range and is held at VDD in
* the first.
XMgi1 gselb GSEL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgi2 gselb GSEL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgb1 gsel_buf gselb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgb2 gsel_buf gselb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhn vbh gsel_buf vbp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhp vbh gselb vbp VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMhu vbh gsel_buf VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
* While the replica pair is off its bleed pulls rx towards VDD, and this
* follower charges vrf_cm. It is cut off once rx falls to the quad source,
* some 0.4 V below vrf_cm.
XMsu VDD rx vrf_cm VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* buffer sink reference
* one tenth of a buffer sink
XMnb vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* test level reference
XMtn vtn vtn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decoupling
* vrf_cm sets the replica loop's dominant pole
XCrf vrf_cm VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XClo vlo_cm VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCbp VDD vbp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCbc VDD vbpc sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCbh VDD vbh sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* estimated wiring
Cw_rf vrf_cm VSS 20f
Cw_lo vlo_cm VSS 20f
Cw_bp vbp VSS 30f
Cw_bc vbpc VSS 30f
Cw_bn vbn VSS 20f
Cw_bh vbh VSS 20f
Cw_gs gsel_buf VSS 30f
Cw_gb gselb VSS 30f
.ends bias
