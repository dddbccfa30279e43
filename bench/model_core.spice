Picquad model: pair transfer, commutation and quad output

* The core with its bias and gate networks. The gates are forced about
* vrf_cm and vlo_cm through sources that return the bias resistors'
* current to those nodes, so forcing them does not load the bias. The
* outputs are held at their operating voltage through 1 H, which holds
* them at DC and leaves them free for a small current pushed in at 1 MHz.

* supply and reference
Vdd VDD 0 {vdd}
Iref VDD IREF 20u

* pins at rest behind the coupling capacitors
Rrfp RFP 0 50
Rrfn RFN 0 50
Rlop LOP 0 50
Rlon LON 0 50

* blocks ahead of the lowpass
Xbias VDD 0 IREF vrf_cm vlo_cm vbp vbpc vbn vtn bias
Xinput RFP RFN LOP LON gp gn lp ln bgp bgn blp bln 0 input_network
Xmux VDD 0 0 0 0 vrf_cm vlo_cm vtn gp gn lp ln bgp bgn blp bln testmux
Xcore VDD 0 gp gn lp ln op on vbleed vbpc gilbert_core

* bleed gate step
Vbleed vbleed vbp dc 0

* force the gates
Egp gp vrf_cm rfd 0 0.5
Egn gn vrf_cm rfd 0 -0.5
Vrfd rfd 0 dc 0
Elp lp vlo_cm lod 0 0.5
Eln ln vlo_cm lod 0 -0.5
Vlod lod 0 dc 0

* hold the outputs
Vhp holdp 0 dc {vop}
Vhn holdn 0 dc {vop}
Lhp holdp op 1
Lhn holdn on 1

* small-signal pushes
Ipushp 0 op dc 0 ac 0
Ipushn 0 on dc 0 ac 0

* load current sense, as in the gain bench
.include bench/load_strip.spice
Esensetop sensetop 0 VDD 0 1
XRsensepa sensetop sensepm 0 sky130_fd_pr__res_high_po_5p73 l={lstrip}
XRsensepb sensepm sensep 0 sky130_fd_pr__res_high_po_5p73 l={lstrip}
Esensep sensep 0 op 0 1

.csparam alo={alo}
.csparam rfspan={rfspan}
.csparam rfstep={rfstep}
.csparam rfprobe={rfprobe}
.csparam lospan={lospan}
.csparam lostep={lostep}
.csparam gstep={gstep}
.csparam vlow={vlow}
.csparam vtop={vtop}
.csparam vstep={vstep}
.csparam bleedstep={bleedstep}

.control
set num_threads=1
save i(Vhp) i(Vhn) i(Esensep) v(op) v(on)
set wr_singlescale
set wr_vecnames
option numdgt=7

* name the negative ends
let lo_neg = -alo
let rf_neg = -rfspan
let probe_neg = -rfprobe
let lo_low = -lospan
let bleed_neg = -bleedstep
let lo = lo_low

* sweep the pair transfer at both LO plateaus
alter Vlod dc = $&alo
dc Vrfd $&rf_neg $&rfspan $&rfstep
let iop = i(Vhp)
let ion = i(Vhn)
wrdata model_pair_pos.dat iop ion
alter Vlod dc = $&lo_neg
dc Vrfd $&rf_neg $&rfspan $&rfstep
let iop = i(Vhp)
let ion = i(Vhn)
wrdata model_pair_neg.dat iop ion

* sweep the LO with a small RF either side of zero
alter Vrfd dc = $&rfprobe
dc Vlod $&lo_low $&lospan $&lostep
let iop = i(Vhp)
let ion = i(Vhn)
wrdata model_commutation_pos.dat iop ion
alter Vrfd dc = $&probe_neg
dc Vlod $&lo_low $&lospan $&lostep
let iop = i(Vhp)
let ion = i(Vhn)
wrdata model_commutation_neg.dat iop ion

* read the output conductance across the LO sweep
alter Vrfd dc = 0
alter Ipushp ac = 0.5
alter Ipushn ac = -0.5
while lo < lospan + gstep/2
  alter Vlod dc = $&lo
  ac lin 1 1e6 1e6
  let zout = real(v(op) - v(on))
  echo "conductance $&lo $&zout"
  let lo = lo + gstep
end

* return the LO to its plateau
alter Ipushp ac = 0
alter Ipushn ac = 0
alter Vlod dc = $&alo

* sweep one output down at the plateau
dc Vhp $&vlow $&vtop $&vstep
let iop = i(Vhp)
let istrip = i(Esensep)
wrdata model_headroom.dat iop istrip

* step the bleed gates
dc Vbleed $&bleed_neg $&bleedstep $&bleedstep
let iop = i(Vhp)
let ion = i(Vhn)
wrdata model_bleed.dat iop ion

rusage time
.endc
.end
