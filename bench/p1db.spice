Picquad input 1 dB compression

.include netlist/picquad.spice

* supply and reference
* The run starts from the operating point; the gain bench shows the
* start-up from a supply ramp.
Vdd VDD 0 {vdd}
Iref VDD IREF 20u

* RF at -30 dBm, then from -14 to -4 dBm in 2 dB steps, 50 ns a level from 150 ns
* The 1 dB point lies from -10.3 to -7.8 dBm over the corners, so at least
* two levels stand on each side of it; -30 dBm gives the small-signal gain.
* Peak differential amplitude at the pins into 100 ohm.
Vamp amp 0 pwl(0 0.0141421 200n 0.0141421 200.5n 0.0892308 250n 0.0892308 250.5n 0.112335
+ 300n 0.112335 300.5n 0.141421 350n 0.141421 350.5n 0.178039 400n 0.178039 400.5n 0.224138
+ 450n 0.224138 450.5n 0.282173)
* ampscale moves every level together: 0.398 for the second range, whose
* 1 dB point lies some 6 dB lower, gives -38 dBm and -22 to -12 dBm
.param ampscale=1
Brfp rfs_p 0 V = 0.5*{ampscale}*v(amp)*sin(2*3.14159265358979*3.1e9*TIME)
Brfn rfs_n 0 V = -0.5*{ampscale}*v(amp)*sin(2*3.14159265358979*3.1e9*TIME)
Rrfp rfs_p RFP 50
Rrfn rfs_n RFN 50

* LO 0.8 V peak-to-peak differential with 50 ps edges
* It starts half way up its first edge, so the operating point sees the LO
* at its mean and the coupling capacitors start charged to it.
.include bench/lo_drive.spice
Xlo LOP LON lo_drive vpp=0.8 t0=0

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

.control
set num_threads=1
save v(RFP) v(RFN) v(OUTP) v(OUTN) v(xdut.op) v(xdut.on) v(xdut.xcore.sp) v(xdut.xcore.sn)
+ v(xdut.vrf_cm) v(xdut.vlo_cm)

* keep ngspice's default trtol of 7
* The logic's XSPICE bridges would lower it to 1 for the whole circuit.
set xtrtol=7

* run the whole sweep in one transient
* A 20 ps step reads the compression point 0.14 dB below a 10 ps step at
* tt, on the safe side, in half the time points.
tran 20p 500n 0 20p

* check that the bias and output have settled
* Each is averaged over one IF period, 50 ns before the first level's
* window and at its start. The slowest corner moves about 0.05% there.
let opcm = (v(xdut.op) + v(xdut.on))/2
let outcm = (v(OUTP) + v(OUTN))/2
let settle_pct = 0
foreach node v(xdut.vrf_cm) v(xdut.vlo_cm) opcm outcm
  let early = 0
  let late = 0
  meas tran early avg $node from=90n to=100n
  meas tran late avg $node from=140n to=150n
  if late = 0
    echo "p1db: $node was not measured"
    quit 1
  end
  * a 1 uA floor, so a collapsed current reads as settled
  let moved = 100*abs(late - early)/(abs(late) + 1u)
  echo "p1db: $node moved $&moved % over the 50 ns before the first window"
  if moved > settle_pct
    let settle_pct = moved
  end
end
if settle_pct > 0.1
  echo "p1db: not settled before the first window"
  quit 1
end
echo "settle_pct = $&settle_pct"

* find the least quad VDS at -12 dBm
let vds1 = v(xdut.on)-v(xdut.xcore.sp)
let vds2 = v(xdut.op)-v(xdut.xcore.sp)
let vds3 = v(xdut.op)-v(xdut.xcore.sn)
let vds4 = v(xdut.on)-v(xdut.xcore.sn)
meas tran vds1min min vds1 from=260n to=300n
meas tran vds2min min vds2 from=260n to=300n
meas tran vds3min min vds3 from=260n to=300n
meas tran vds4min min vds4 from=260n to=300n
let least1 = (vds1min + vds2min - abs(vds1min - vds2min))/2
let least2 = (vds3min + vds4min - abs(vds3min - vds4min))/2
let quad_vds_min_mv = 500*(least1 + least2 - abs(least1 - least2))
echo "quad_vds_min_mv = $&quad_vds_min_mv"

* write the sweep for the compression script
linearize v(RFP) v(RFN) v(OUTP) v(OUTN)
let vin = v(RFP)-v(RFN)
let vout = v(OUTP)-v(OUTN)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata p1db.dat vin vout

* report the CPU time for the run log
rusage time
.endc
.end
