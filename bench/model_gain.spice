Picquad model check: short transistor gain run

* The gain bench's circuit and stimulus, started from the operating point
* with the supply already up, so that a short record settles.

.include netlist/picquad.spice

* supply and reference
Vdd VDD 0 {vdd}
Iref VDD IREF 20u

* RF at -30 dBm from 100 ohm differential
.param arf=14.14m
Vrfp rfs_p 0 sin(0 {arf/2} 3.1e9)
Vrfn rfs_n 0 sin(0 {-arf/2} 3.1e9)
Rrfp rfs_p RFP 50
Rrfn rfs_n RFN 50

* LO 0.8 V peak-to-peak differential with 50 ps edges, exactly 3.0 GHz
* It starts half way up its first edge, so the operating point sees
* the LO at its mean and the coupling capacitors start charged to it.
* lo_vpp comes from the model bench, which drives its model with the same LO.
.include bench/lo_drive.spice
Xlo LOP LON lo_drive vpp={lo_vpp} t0=0

* test controls held still
Vtclk TCLK 0 0
Vtrst TRST_N 0 0
Vtest TEST 0 0

* output load
Coutp OUTP 0 250f
Coutn OUTN 0 250f

* gain range, first unless a row sets gsel
.param gsel=0
Vgsel GSEL 0 {gsel*vdd}

Xdut VDD 0 IREF RFP RFN LOP LON OUTP OUTN TCLK TRST_N TEST SIG3 SIG2 SIG1 SIG0 PASS DONE DEC GSEL picquad

* load current sense, as in the gain bench
.include bench/load_strip.spice
Esensetop sensetop 0 VDD 0 1
XRsensepa sensetop sensepm 0 sky130_fd_pr__res_high_po_5p73 l={lstrip}
XRsensepb sensepm sensep 0 sky130_fd_pr__res_high_po_5p73 l={lstrip}
XRsensena sensetop sensenm 0 sky130_fd_pr__res_high_po_5p73 l={lstrip}
XRsensenb sensenm sensen 0 sky130_fd_pr__res_high_po_5p73 l={lstrip}
Esensep sensep 0 xdut.op 0 1
Esensen sensen 0 xdut.on 0 1

* start of the four IF periods that the gain is read over
* The model bench sets it for the range; 80 ns unless it does.
.param gwin=80n
.csparam gstop={gwin+40n}
.csparam early1={gwin-30n}
.csparam early2={gwin-20n}
.csparam late1={gwin-10n}
.csparam late2={gwin}

.control
set num_threads=1
save v(RFP) v(RFN) v(OUTP) v(OUTN) i(Esensep) i(Esensen) v(xdut.vrf_cm) v(xdut.vlo_cm)

* keep ngspice's default trtol of 7
* The logic's XSPICE bridges would lower it to 1 for the whole circuit.
set xtrtol=7

* run from the operating point to four IF periods after gwin
tran 10p $&gstop 0 10p

* check that the bias, quad current and output have settled
* Each is averaged over one IF period, 20 ns before the window and at its
* start. The LO's start disturbs the bias, which takes some 60 ns to settle
* in the first range. The sense strips read the load current of either
* range in proportion, which is all that this check needs.
let iload = (i(Esensep) + i(Esensen))/2
let outcm = (v(OUTP) + v(OUTN))/2
let settle_pct = 0
foreach node v(xdut.vrf_cm) v(xdut.vlo_cm) iload outcm
  let early = 0
  let late = 0
  meas tran early avg $node from=$&early1 to=$&early2
  meas tran late avg $node from=$&late1 to=$&late2
  if late = 0
    echo "model_gain: $node was not measured"
    quit 1
  end
  * a 1 uA floor, so a collapsed current reads as settled
  let moved = 100*abs(late - early)/(abs(late) + 1u)
  echo "model_gain: $node moved $&moved % over the 20 ns before the window"
  if moved > settle_pct
    let settle_pct = moved
  end
end
echo "settle_pct $&settle_pct"

* write the record for the gain measure
linearize v(RFP) v(RFN) v(OUTP) v(OUTN)
let vin = v(RFP)-v(RFN)
let vout = v(OUTP)-v(OUTN)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata model_gain.dat vin vout

rusage time
.endc
.end
