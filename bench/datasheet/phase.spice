Picquad zero-IF output against the RF-to-LO phase

.include netlist/picquad.spice

* supply and reference
* The run starts from the operating point, as the sign bench does.
Vdd VDD 0 {vdd}
Iref VDD IREF 20u

* RF at 3.0 GHz and -24 dBm
* The phase steps by 30 degrees every 20 ns from 120 ns, from 0 to 330
* degrees, each step a 0.5 ns ramp. Positive phase advances the RF.
.param arf=28.18m
Vphase phase 0 pwl(0 0 120n 0 120.5n 0.52359878 140n 0.52359878 140.5n 1.04719755
+ 160n 1.04719755 160.5n 1.57079633 180n 1.57079633 180.5n 2.09439510
+ 200n 2.09439510 200.5n 2.61799388 220n 2.61799388 220.5n 3.14159265
+ 240n 3.14159265 240.5n 3.66519143 260n 3.66519143 260.5n 4.18879020
+ 280n 4.18879020 280.5n 4.71238898 300n 4.71238898 300.5n 5.23598776
+ 320n 5.23598776 320.5n 5.75958653)
Brfp rfs_p 0 V = 0.5*{arf}*sin(2*3.14159265358979*3.0e9*TIME + v(phase))
Brfn rfs_n 0 V = -0.5*{arf}*sin(2*3.14159265358979*3.0e9*TIME + v(phase))
Rrfp rfs_p RFP 50
Rrfn rfs_n RFN 50

* LO 0.8 V peak-to-peak differential with 50 ps edges
* It starts half way up its first edge, so the operating point sees the LO
* at its mean.
.include bench/lo_drive.spice
Xlo LOP LON lo_drive vpp=0.8 t0=0

* comparator idle
* TCLK held low, so no strobe kicks the output.
Vtclk TCLK 0 0
Vtrst TRST_N 0 {vdd}
Vtest TEST 0 0

* output load
Coutp OUTP 0 250f
Coutn OUTN 0 250f

* gain range, first unless a row sets gsel
.param gsel=0
Vgsel GSEL 0 {gsel*vdd}

Xdut VDD 0 IREF RFP RFN LOP LON OUTP OUTN TCLK TRST_N TEST SIG3 SIG2 SIG1 SIG0 PASS DONE DEC GSEL picquad

* load current sense
* Strips of the loads' own size carry each load's current.
.include bench/load_strip.spice
Esensetop sensetop 0 VDD 0 1
XRsensepa sensetop sensepm 0 sky130_fd_pr__res_high_po_5p73 l={lstrip}
XRsensepb sensepm sensep 0 sky130_fd_pr__res_high_po_5p73 l={lstrip}
XRsensena sensetop sensenm 0 sky130_fd_pr__res_high_po_5p73 l={lstrip}
XRsensenb sensenm sensen 0 sky130_fd_pr__res_high_po_5p73 l={lstrip}
Esensep sensep 0 xdut.op 0 1
Esensen sensen 0 xdut.on 0 1

.control
set num_threads=1
save v(OUTP) v(OUTN) i(Esensep) i(Esensen) v(xdut.vrf_cm) v(xdut.vlo_cm)

* keep ngspice's default trtol of 7
* The logic's XSPICE bridges would lower it to 1 for the whole circuit.
set xtrtol=7

* run the twelve phases in one transient
tran 20p 340n 0 20p

* check that the bias, quad current and output have settled
* Each is averaged over 10 ns, 50 ns before the first window and over it.
let iload = (i(Esensep) + i(Esensen))/2
let outcm = (v(OUTP) + v(OUTN))/2
let settle_pct = 0
foreach node v(xdut.vrf_cm) v(xdut.vlo_cm) iload outcm
  let early = 0
  let late = 0
  meas tran early avg $node from=60n to=70n
  meas tran late avg $node from=110n to=120n
  if late = 0
    echo "phase: $node was not measured"
    quit 1
  end
  * a 1 uA floor, so a collapsed current reads as settled
  let moved = 100*abs(late - early)/(abs(late) + 1u)
  echo "phase: $node moved $&moved % over the 50 ns before the first window"
  if moved > settle_pct
    let settle_pct = moved
  end
end
if settle_pct > 0.1
  echo "phase: not settled before the first window"
  quit 1
end
echo "settle_pct = $&settle_pct"

* write the output for the phase script
linearize v(OUTP) v(OUTN)
let vout = v(OUTP)-v(OUTN)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata phase.dat vout

* report the CPU time for the run log
rusage time
.endc
.end
