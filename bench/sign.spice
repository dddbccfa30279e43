Picquad zero-IF sign test

.include netlist/picquad.spice

* supply and reference
* The run starts from the operating point; the gain bench shows the
* start-up from a supply ramp.
Vdd VDD 0 {vdd}
Iref VDD IREF 20u

* RF at 3.0 GHz and -24 dBm
* In phase with the LO until 222 ns, then turned over. The in-phase sine
* peaks at the middle of the LO's high plateau.
.param arf=28.18m
Vphase phase 0 pwl(0 0 222n 0 222.5n 3.14159265)
Brfp rfs_p 0 V = 0.5*{arf}*sin(2*3.14159265358979*3.0e9*TIME + v(phase))
Brfn rfs_n 0 V = -0.5*{arf}*sin(2*3.14159265358979*3.0e9*TIME + v(phase))
Rrfp rfs_p RFP 50
Rrfn rfs_n RFN 50

* LO 0.8 V peak-to-peak differential with 50 ps edges
* It starts half way up its first edge, so the operating point sees the LO
* at its mean and the coupling capacitors start charged to it.
.include bench/lo_drive.spice
Xlo LOP LON lo_drive vpp=0.8 t0=0

* sense mode with a 10 MHz TCLK
* TCLK starts at the first strobe that is read, high from 170 to 220 ns and
* from 270 to 320 ns, so no strobe disturbs the settling check before it.
Vtclk tclk_s 0 pulse(0 {vdd} 169.5n 1n 1n 49n 100n)
Rtclk tclk_s TCLK 50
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
* Two strips of the loads' own size, with each load's drop across them,
* carry that load's current; the core's devices are not read by name.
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
save v(OUTP) v(OUTN) v(DEC) i(Esensep) i(Esensen) v(xdut.vrf_cm) v(xdut.vlo_cm)

* keep ngspice's default trtol of 7
* The logic's XSPICE bridges would lower it to 1 for the whole circuit.
set xtrtol=7

* run both phases to DEC 10 ns after the second strobe
* A 20 ps step reads the margin within 0.5% of a 10 ps step at tt.
tran 20p 282n 0 20p

* check that the bias, quad current and output have settled
* Each is averaged over 10 ns, 50 ns before the in-phase window and at its start.
* The slowest corner moves about 0.05% there, from the LO's first cycles.
let iload = (i(Esensep) + i(Esensen))/2
let outcm = (v(OUTP) + v(OUTN))/2
let settle_pct = 0
foreach node v(xdut.vrf_cm) v(xdut.vlo_cm) iload outcm
  let early = 0
  let late = 0
  meas tran early avg $node from=90n to=100n
  meas tran late avg $node from=140n to=150n
  if late = 0
    echo "sign: $node was not measured"
    quit 1
  end
  * a 1 uA floor, so a collapsed current reads as settled
  let moved = 100*abs(late - early)/(abs(late) + 1u)
  echo "sign: $node moved $&moved % over the 50 ns before the window"
  if moved > settle_pct
    let settle_pct = moved
  end
end
if settle_pct > 0.1
  echo "sign: not settled before the window"
  quit 1
end
echo "settle_pct = $&settle_pct"

* write the output and DEC for the sign script
linearize v(OUTP) v(OUTN) v(DEC)
let vout = v(OUTP)-v(OUTN)
let dec = v(DEC)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata sign.dat vout dec

* report the CPU time for the run log
rusage time
.endc
.end
