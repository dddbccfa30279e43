Picquad model: operating point and linear paths

* The whole circuit at rest, as the gain bench places it, with its LO
* driver and RF source carrying AC in turn. The model reads the LO path,
* the input divider and the operating point from here.

* supply and reference
Vdd VDD 0 {vdd}
Iref VDD IREF 20u

* RF source, 100 ohm differential
Vrfp rfs_p 0 dc 0 ac 0.5
Vrfn rfs_n 0 dc 0 ac -0.5
Rrfp rfs_p RFP 50
Rrfn rfs_n RFN 50

* LO driver, 100 ohm differential
Vlop los_p 0 dc 0 ac 0
Vlon los_n 0 dc 0 ac 0
Rlop los_p LOP 50
Rlon los_n LON 50

* blocks of the signal path
.include bench/open_blocks.spice

* load current sense, as in the gain bench, in the range's strips
* Four strips as in the core's load; the first range shorts the upper two,
* as its shunt does.
.include bench/load_strip.spice
Esensetop sensetop 0 VDD 0 1
XRsensepc sensetop sensepu 0 sky130_fd_pr__res_high_po_5p73 l={lstrip}
XRsensepd sensepu sensetw 0 sky130_fd_pr__res_high_po_5p73 l={lstrip}
Rsenseshunt sensetop sensetw {gsel > 0.5 ? 1e12 : 1e-3}
XRsensepa sensetw sensepm 0 sky130_fd_pr__res_high_po_5p73 l={lstrip}
XRsensepb sensepm sensep 0 sky130_fd_pr__res_high_po_5p73 l={lstrip}
Esensep sensep 0 op 0 1

.control
set num_threads=1
save v(op) v(on) v(bp) v(bn) v(vrf_cm) v(vlo_cm) v(VDD) i(Esensep) v(gp) v(gn) v(RFP) v(RFN)
+ v(rfs_p) v(rfs_n) v(lp) v(ln) v(los_p) v(los_n)
set filetype=ascii
set wr_singlescale
set wr_vecnames
option numdgt=7

* read the operating point
op
let op_v = v(op)
let on_v = v(on)
let bp_v = v(bp)
let bn_v = v(bn)
let vrf_cm_v = v(vrf_cm)
let vlo_cm_v = v(vlo_cm)
let vdd_v = v(VDD)
let strip_i = i(Esensep)
print op_v on_v bp_v bn_v vrf_cm_v vlo_cm_v vdd_v strip_i > model_op.txt

* find the input divider
ac lin 13 3.0e9 3.12e9
let gates = v(gp) - v(gn)
let pins = v(RFP) - v(RFN)
let source = v(rfs_p) - v(rfs_n)
let gates_re = real(gates)
let gates_im = imag(gates)
let pins_re = real(pins)
let pins_im = imag(pins)
let source_re = real(source)
let source_im = imag(source)
wrdata model_rf.dat gates_re gates_im pins_re pins_im source_re source_im

* find the LO path at the odd harmonics
alter Vrfp ac = 0
alter Vrfn ac = 0
alter Vlop ac = 0.5
alter Vlon ac = -0.5
ac lin 16 3e9 93e9
let gates = v(lp) - v(ln)
let source = v(los_p) - v(los_n)
let gates_re = real(gates)
let gates_im = imag(gates)
let source_re = real(source)
let source_im = imag(source)
wrdata model_lo.dat gates_re gates_im source_re source_im

rusage time
.endc
.end
