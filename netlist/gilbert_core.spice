* Gilbert core with current bleeding

* Sizes follow the gm/ID tables of tools/gmid.py at the typical corner.
* Diffusion strips are 0.29 um wide and shared between fingers, so a device
* of nf fingers of width wf has nf/2 drain strips and nf/2+1 source strips.
* The core is drawn by layout/gilbert_core.py, whose extraction the benches
* simulate, so this schematic carries no wire estimates.
.subckt gilbert_core VDD VSS gp gn lp ln op on vbp vbpc rs vbh gsel

* transconductor pair
* 1.15 mA a side, 12 uA/um, gm/ID 11; L 0.25 for gds at the quad source
XMp1 sp gp dp VSS sky130_fd_pr__nfet_01v8 w=96 l=0.25 nf=16 ad=13.9 as=15.7 pd=100.6 ps=113.2
XMp2 sn gn dn VSS sky130_fd_pr__nfet_01v8 w=96 l=0.25 nf=16 ad=13.9 as=15.7 pd=100.6 ps=113.2

* source degeneration
* 36 ohm sets gm to 8.2 mS and linearises the pair. The heads' poly
* contacts add about 10 ohm a side that only a resistance extraction sees,
* so the body is drawn 25.8 ohm and the heads are booked in the 36.
XRs1 dp VSS sky130_fd_pr__res_generic_po w=10 l=5.35
XRs2 dn VSS sky130_fd_pr__res_generic_po w=10 l=5.35

* replica degeneration
* The bias's replica pair sources into these, one part in 7.2 of a side.
* Drawn beside the degeneration with heads of the same construction, they
* scale with its heads and wiring, and their two strips at its ends keep
* its centroid.
XRr1 rs VSS sky130_fd_pr__res_generic_po w=0.695 l=5.35
XRr2 rs VSS sky130_fd_pr__res_generic_po w=0.695 l=5.35

* bleed sources
* 0.64 mA a side, 8 uA/um, gm/ID 5.4 for matching; L 0.5 for output resistance
XMb1 bc1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9
XMb2 bc2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9

* second bleed section
* 0.24 mA a side in the second range, half the first range's quad current;
* four fingers like the first section's, lengthened to L 0.65 for the
* current. vbh is vbp in the second range and VDD in the first.
XMb3 bc1 vbh VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.65 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
XMb4 bc2 vbh VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.65 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7

* bleed cascodes
* 27 uA/um (37 in the second range), narrow for little drain capacitance
* at the quad source; the 0.8 V across them at 1.62 V leaves room for
* their overdrive
* Bodies on VDD, so they share the bleed sources' tapped n-well.
XMc1 sp vbpc bc1 VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7
XMc2 sn vbpc bc2 VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7

* switching quad
* 0.25 mA a device at balance, gm/ID 15; L 0.15 for the least gate
* capacitance at the quad source, whose pole sets the RF path's lag
XMq1 on lp sp VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=46.3 ps=57.9
XMq2 op ln sp VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=46.3 ps=57.9
XMq3 op lp sn VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=46.3 ps=57.9
XMq4 on ln sn VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=46.3 ps=57.9

* loads
* 1.72 kohm for a 0.78 V drop at the slow corner, where the resistors are
* 11% high and the quad headroom least; 5.73 um, a characterised width, for
* matching. The second range doubles each load with half the quad
* current, so the drop and the quad headroom stay.
XRl1a VDD op3 VSS sky130_fd_pr__res_high_po_5p73 l=14
XRl1b op3 op2 VSS sky130_fd_pr__res_high_po_5p73 l=14
XRl1c op2 op1 VSS sky130_fd_pr__res_high_po_5p73 l=14
XRl1d op1 op VSS sky130_fd_pr__res_high_po_5p73 l=14
XRl2a VDD on3 VSS sky130_fd_pr__res_high_po_5p73 l=14
XRl2b on3 on2 VSS sky130_fd_pr__res_high_po_5p73 l=14
XRl2c on2 on1 VSS sky130_fd_pr__res_high_po_5p73 l=14
XRl2d on1 on VSS sky130_fd_pr__res_high_po_5p73 l=14

* load shunts
* On in the first range, across the upper half of each load. About 35 ohm
* at the slow corner against its 1.7 kohm, which the first range's gain
* and drop count.
XMs1 op2 gsel VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=105.8 ps=127.0
XMs2 on2 gsel VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=105.8 ps=127.0
.ends gilbert_core
