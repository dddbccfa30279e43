Picquad gain range change

* The gain bench's circuit and stimulus, started from the first range's
* operating point with the supply up. GSEL rises at 100 ns and falls at
* 300 ns, so one run gives both ranges' gains, the step between them and
* the settling after each change.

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
* the LO at its mean.
.param lo_vpp=0.8
.include bench/lo_drive.spice
Xlo LOP LON lo_drive vpp={lo_vpp} t0=0

* test controls held still
Vtclk TCLK 0 0
Vtrst TRST_N 0 0
Vtest TEST 0 0

* range select through 1 kohm with 1 ns edges
Vgsel gsel_source 0 pwl(0 0 100n 0 101n {vdd} 300n {vdd} 301n 0)
Rgsel gsel_source GSEL 1k

* output load
Coutp OUTP 0 250f
Coutn OUTN 0 250f

Xdut VDD 0 IREF RFP RFN LOP LON OUTP OUTN TCLK TRST_N TEST SIG3 SIG2 SIG1 SIG0 PASS DONE DEC GSEL picquad

.control
set num_threads=1
save v(VDD) v(RFP) v(RFN) v(OUTP) v(OUTN) i(Vdd) v(xdut.vrf_cm) v(xdut.vlo_cm) v(xdut.vbp) v(xdut.vbh)

* keep ngspice's default trtol of 7
* The logic's XSPICE bridges would lower it to 1 for the whole circuit.
set xtrtol=7

* run from the operating point through both changes
tran 10p 500n 0 10p

* check that the bias and output have settled before each window
* Each is averaged over one IF period, 20 ns before the window and at its
* start: the first range at 60 ns, the second at 260 ns, the first again
* at 460 ns. The bias nodes must hold to 0.1%. The output common mode
* follows vrf_cm some fifty times over, through the RF gates' 15 ns bias
* and the pair, so it is held to 1%, which moves the differential gain
* that the windows read by less than 0.01 dB.
let outcm = (v(OUTP) + v(OUTN))/2
let settle_pct = 0
let outcm_pct = 0
let window = 60e-9
repeat 3
  let early_from = window - 30e-9
  let early_to = window - 20e-9
  let late_from = window - 10e-9
  foreach node v(xdut.vrf_cm) v(xdut.vlo_cm) v(xdut.vbp) v(xdut.vbh)
    let early = 0
    let late = 0
    meas tran early avg $node from=$&early_from to=$&early_to
    meas tran late avg $node from=$&late_from to=$&window
    if late = 0
      echo "range: $node was not measured before $&window s"
      quit 1
    end
    * a 1 uA floor, so a collapsed current reads as settled
    let moved = 100*abs(late - early)/(abs(late) + 1u)
    echo "range: $node moved $&moved % over the 20 ns before $&window s"
    if moved > settle_pct
      let settle_pct = moved
    end
  end
  let early = 0
  let late = 0
  meas tran early avg outcm from=$&early_from to=$&early_to
  meas tran late avg outcm from=$&late_from to=$&window
  if late = 0
    echo "range: the output common mode was not measured before $&window s"
    quit 1
  end
  * a 1 uA floor, so a collapsed current reads as settled
  let moved = 100*abs(late - early)/(abs(late) + 1u)
  echo "range: the output common mode moved $&moved % over the 20 ns before $&window s"
  if moved > outcm_pct
    let outcm_pct = moved
  end
  let window = window + 200e-9
end
if settle_pct > 0.1 | outcm_pct > 1
  echo "range: not settled before a window"
  quit 1
end
echo "settle_pct = $&settle_pct"
echo "outcm_settle_pct = $&outcm_pct"

* measure the second range's power over its window
meas tran vsupply avg v(VDD) from=260n to=300n
meas tran idd avg i(Vdd) from=260n to=300n
if ( idd > -1e-4 )
  echo "range: supply current missing"
  quit 1
end
let power_high_mw = -idd*vsupply*1000
echo "power_high_mw = $&power_high_mw"

* write the record for the range script
linearize v(RFP) v(RFN) v(OUTP) v(OUTN)
let vin = v(RFP)-v(RFN)
let vout = v(OUTP)-v(OUTN)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata range.dat vin vout

* report the CPU time for the run log
rusage time
.endc
.end
