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

* gain range, first unless a row sets gsel
.param gsel=0
Vgsel GSEL 0 {gsel*vdd}
Xbias VDD 0 IREF vrf_cm vlo_cm vbp vbpc vbn vtn rs GSEL gsel_buf gselb vbh bias
Xinput RFP RFN LOP LON gp gn lp ln bgp bgn blp bln 0 gsel_buf input_network
Xmux VDD 0 0 0 0 vrf_cm vlo_cm vtn gp gn lp ln bgp bgn blp bln testmux
Xcore VDD 0 gp gn lp ln op on vbleed vbpc rs vbhleed gsel_buf gilbert_core
Xlpf op on bp bn 0 gselb lowpass

* bleed gate step
* The second section's gate takes the same step; in the first range it
* stays at VDD and the section off.
Vbleed vbleed vbp dc 0
Ebleedh vbhleed vbh vbleed vbp 1

* force the gates
Egp gp vrf_cm rfd 0 0.5
Egn gn vrf_cm rfd 0 -0.5
Vrfd rfw 0 dc 0
Elp lp vlo_cm lod 0 0.5
Eln ln vlo_cm lod 0 -0.5
Vlod lodw 0 dc 0

* modelled LO and a small RF for the transients, off in the sweeps
* The LO is the driver's odd harmonics through the LO path's transfer.
* With the outputs held, the RF is in phase with the LO driver until 9 LO
* periods, turned over until 14, then advanced by 90 degrees, as in the
* sign bench; with the outputs free, in phase until 18 periods, then
* turned over, and again from 36 periods at the larger RF, turned over at
* 54. It rises over the first 100 ps.
Vtran tranon 0 dc 0
Vrfphase rfphase 0 pwl(0 0 {9/3e9} 0 {9/3e9+1p} 3.14159265 {14/3e9} 3.14159265 {14/3e9+1p} 1.57079633)
Vrfphase2 rfphase2 0 pwl(0 0 {18/3e9} 0 {18/3e9+1p} 3.14159265 {36/3e9} 3.14159265 {36/3e9+1p} 0
+ {54/3e9} 0 {54/3e9+1p} 3.14159265)
Vfree freesel 0 dc 0
Vrframp rframp 0 pwl(0 0 100p 1)
Vrfbase rfbase 0 dc {rfac}
Vrfamp rfamp rfbase pwl(0 0 {36/3e9} 0 {36/3e9+1p} {rfac2-rfac})
Brf rfd rfw V = v(tranon)*v(rframp)*v(rfamp)*cos(1.88495559215388e10*TIME + v(rfphase)*(1-v(freesel)) + v(rfphase2)*v(freesel))
Blo lod lodw V = v(tranon)*(
+ {lo_a1}*cos(1*1.88495559215388e10*TIME) + {lo_b1}*sin(1*1.88495559215388e10*TIME) +
+ {lo_a3}*cos(3*1.88495559215388e10*TIME) + {lo_b3}*sin(3*1.88495559215388e10*TIME) +
+ {lo_a5}*cos(5*1.88495559215388e10*TIME) + {lo_b5}*sin(5*1.88495559215388e10*TIME) +
+ {lo_a7}*cos(7*1.88495559215388e10*TIME) + {lo_b7}*sin(7*1.88495559215388e10*TIME) +
+ {lo_a9}*cos(9*1.88495559215388e10*TIME) + {lo_b9}*sin(9*1.88495559215388e10*TIME) +
+ {lo_a11}*cos(11*1.88495559215388e10*TIME) + {lo_b11}*sin(11*1.88495559215388e10*TIME) +
+ {lo_a13}*cos(13*1.88495559215388e10*TIME) + {lo_b13}*sin(13*1.88495559215388e10*TIME) +
+ {lo_a15}*cos(15*1.88495559215388e10*TIME) + {lo_b15}*sin(15*1.88495559215388e10*TIME) +
+ {lo_a17}*cos(17*1.88495559215388e10*TIME) + {lo_b17}*sin(17*1.88495559215388e10*TIME) +
+ {lo_a19}*cos(19*1.88495559215388e10*TIME) + {lo_b19}*sin(19*1.88495559215388e10*TIME) +
+ {lo_a21}*cos(21*1.88495559215388e10*TIME) + {lo_b21}*sin(21*1.88495559215388e10*TIME) +
+ {lo_a23}*cos(23*1.88495559215388e10*TIME) + {lo_b23}*sin(23*1.88495559215388e10*TIME) +
+ {lo_a25}*cos(25*1.88495559215388e10*TIME) + {lo_b25}*sin(25*1.88495559215388e10*TIME) +
+ {lo_a27}*cos(27*1.88495559215388e10*TIME) + {lo_b27}*sin(27*1.88495559215388e10*TIME) +
+ {lo_a29}*cos(29*1.88495559215388e10*TIME) + {lo_b29}*sin(29*1.88495559215388e10*TIME) +
+ {lo_a31}*cos(31*1.88495559215388e10*TIME) + {lo_b31}*sin(31*1.88495559215388e10*TIME))

* hold the outputs
Vhp holdp 0 dc {vop}
Vhn holdn 0 dc {vop}
Lhp holdp op 1
Lhn holdn on 1

* small-signal pushes
Ipushp 0 op dc 0 ac 0
Ipushn 0 on dc 0 ac 0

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
.csparam vop={vop}
.csparam tstep={tstep}
.csparam rfac2={rfac2}
.csparam tstop={19/3e9}
.csparam win1={4/3e9}
.csparam end1={9/3e9}
.csparam win2={10/3e9}
.csparam end2={14/3e9}
.csparam win3={15/3e9}
.csparam end3={19/3e9}
.csparam fwin1={12/3e9}
.csparam turn={18/3e9}
.csparam fwin2={30/3e9}
.csparam fstop={36/3e9}
.csparam fwin3={48/3e9}
.csparam turn2={54/3e9}
.csparam fwin4={66/3e9}
.csparam fstop2={72/3e9}

.control
set num_threads=1
save i(Vhp) i(Vhn) i(Esensep) v(op) v(on) v(xcore.sp) v(xcore.sn)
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

* sweep the pair transfer at both LO plateaus, with the quad source nodes
alter Vlod dc = $&alo
dc Vrfd $&rf_neg $&rfspan $&rfstep
let iop = i(Vhp)
let ion = i(Vhn)
let vsp = v(xcore.sp)
let vsn = v(xcore.sn)
wrdata model_pair_pos.dat iop ion vsp vsn
alter Vlod dc = $&lo_neg
dc Vrfd $&rf_neg $&rfspan $&rfstep
let iop = i(Vhp)
let ion = i(Vhn)
let vsp = v(xcore.sp)
let vsn = v(xcore.sn)
wrdata model_pair_neg.dat iop ion vsp vsn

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

* drive the modelled LO and the RF with the outputs held
* ngspice has no periodic AC, so short transients give the quad's
* conversion at the LO frequency.
alter Vbleed dc = 0
alter Vlod dc = 0
alter Vrfd dc = 0
alter Vhp dc = $&vop
alter Lhp = 1e-12
alter Lhn = 1e-12
alter Vtran dc = 1
tran $&tstep $&tstop 0 $&tstep
let iout = i(Vhn) - i(Vhp)
let inphase = 0
let antiphase = 0
let quadrature = 0
meas tran inphase avg iout from=$&win1 to=$&end1
meas tran antiphase avg iout from=$&win2 to=$&end2
meas tran quadrature avg iout from=$&win3 to=$&end3
echo "dynamic $&inphase $&antiphase $&quadrature"

* free the outputs and run the RF in phase, then turned over, at both levels
* Over the run the inductors pass only the operating current, so the loads, the
* lowpass and the quad set the outputs, ripple at twice the LO included. The
* larger RF gives the outputs' compression with the LO running.
alter Lhp = 1
alter Lhn = 1
alter Vfree dc = 1
tran $&tstep $&fstop2 0 $&tstep
let vout = v(op) - v(on)
let inphase = 0
let antiphase = 0
meas tran inphase avg vout from=$&fwin1 to=$&turn
meas tran antiphase avg vout from=$&fwin2 to=$&fstop
echo "freerun $&inphase $&antiphase"
let inphase = 0
let antiphase = 0
meas tran inphase avg vout from=$&fwin3 to=$&turn2
meas tran antiphase avg vout from=$&fwin4 to=$&fstop2
echo "freerun2 $&inphase $&antiphase"

* hold the outputs again for the larger RF's current
alter Vrfbase dc = $&rfac2
alter Lhp = 1e-12
alter Lhn = 1e-12
alter Vfree dc = 0
tran $&tstep $&end2 0 $&tstep
let iout = i(Vhn) - i(Vhp)
let inphase = 0
let antiphase = 0
meas tran inphase avg iout from=$&win1 to=$&end1
meas tran antiphase avg iout from=$&win2 to=$&end2
echo "dynamic2 $&inphase $&antiphase"

rusage time
.endc
.end
