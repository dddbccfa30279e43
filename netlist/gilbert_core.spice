* Gilbert core with current bleeding

* Sizes follow the gm/ID tables of tools/gmid.py at the typical corner.
* Diffusion strips are 0.29 um wide and shared between fingers, so a device
* of nf fingers of width wf has nf/2 drain strips and nf/2+1 source strips.
* The core is drawn by layout/gilbert_core.py, whose extraction the benches
* simulate, so this schematic carries no wire estimates.
.subckt gilbert_core VDD VSS gp gn lp ln op on vbp vbpc

* transconductor pair
* 1.15 mA a side, 12 uA/um, gm/ID 11; L 0.25 for gds at the quad source
XMp1 sp gp dp VSS sky130_fd_pr__nfet_01v8 w=96 l=0.25 nf=16 ad=13.9 as=15.7 pd=100.6 ps=113.2
XMp2 sn gn dn VSS sky130_fd_pr__nfet_01v8 w=96 l=0.25 nf=16 ad=13.9 as=15.7 pd=100.6 ps=113.2

* source degeneration
* 36 ohm sets gm to 8.2 mS and linearises the pair
XRs1 dp VSS sky130_fd_pr__res_generic_po w=10 l=7.5
XRs2 dn VSS sky130_fd_pr__res_generic_po w=10 l=7.5

* bleed sources
* 0.64 mA a side, 8 uA/um, gm/ID 5.4 for matching; L 0.5 for output resistance
XMb1 bc1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9
XMb2 bc2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9

* bleed cascodes
* 27 uA/um, narrow for little drain capacitance at the quad source; the
* 0.8 V across them at 1.62 V leaves room for their overdrive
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
* 1.66 kohm for a 0.78 V drop at the slow corner, where the resistors are
* 11% high and the quad headroom least; 5.73 um, a characterised width, for
* matching; each load is two strips in series, as drawn
XRl1a VDD op1 VSS sky130_fd_pr__res_high_po_5p73 l=13.5
XRl1b op1 op VSS sky130_fd_pr__res_high_po_5p73 l=13.5
XRl2a VDD on1 VSS sky130_fd_pr__res_high_po_5p73 l=13.5
XRl2b on1 on VSS sky130_fd_pr__res_high_po_5p73 l=13.5
.ends gilbert_core
