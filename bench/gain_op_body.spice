* Picquad gain bench body from the operating point

* The gain bench's circuit and stimulus with the supply already up, for
* the benches that need no start-up figure. Each including deck adds its
* own title line.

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
* It starts half way up its first edge, so the operating point sees the LO
* at its mean and the coupling capacitors start charged to it.
.param lo_vpp=0.8
.include bench/lo_drive.spice
Xlo LOP LON lo_drive vpp={lo_vpp} t0=0

* test controls held still
Vtclk TCLK 0 0
Vtrst TRST_N 0 0
Vtest TEST 0 0

* output load
Coutp OUTP 0 250f
Coutn OUTN 0 250f

* gain range, first unless a row sets gsel, held by a logic cell
.param gsel=0
.include bench/gsel_cell.spice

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

.control
set num_threads=1
save v(VDD) v(RFP) v(RFN) v(OUTP) v(OUTN) i(Vdd) i(Esensep) i(Esensen) v(xdut.vrf_cm) v(xdut.vlo_cm)

* keep ngspice's default trtol of 7
* The logic's XSPICE bridges would lower it to 1 for the whole circuit.
set xtrtol=7

* run from the operating point to four IF periods at 150 to 190 ns
tran 10p 190n 0 10p

* check that the bias, quad current and output have settled
* Each is averaged over 10 ns, 50 ns before the window and at its start.
* The LO's first cycles move the bias, and the slowest corner still moves
* about 0.05% there.
let iload = (i(Esensep) + i(Esensen))/2
let outcm = (v(OUTP) + v(OUTN))/2
let settle_pct = 0
foreach node v(xdut.vrf_cm) v(xdut.vlo_cm) iload outcm
  let early = 0
  let late = 0
  meas tran early avg $node from=90n to=100n
  meas tran late avg $node from=140n to=150n
  if late = 0
    echo "gain: $node was not measured"
    quit 1
  end
  * a 1 uA floor, so a collapsed current reads as settled
  let moved = 100*abs(late - early)/(abs(late) + 1u)
  echo "gain: $node moved $&moved % over the 50 ns before the window"
  if moved > settle_pct
    let settle_pct = moved
  end
end
if settle_pct > 0.1
  echo "gain: not settled before the window"
  quit 1
end

* measure power and quad current over the window
meas tran vsupply avg v(VDD) from=150n to=190n
meas tran idd avg i(Vdd) from=150n to=190n
meas tran iq avg iload from=150n to=190n
if ( idd > -1e-4 )
  echo "gain: supply current missing"
  quit 1
end
let power_mw = -idd*vsupply*1000
let iq_ua = iq*1e6
echo "settle_pct = $&settle_pct"
echo "power_mw = $&power_mw"
echo "iq_ua = $&iq_ua"

* write the record for the gain script
linearize v(RFP) v(RFN) v(OUTP) v(OUTN)
let vin = v(RFP)-v(RFN)
let vout = v(OUTP)-v(OUTN)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata gain.dat vin vout

* report the CPU time for the run log
rusage time
.endc
