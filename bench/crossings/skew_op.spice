Picquad RF-to-LO skew from the operating point

* The sign bench's circuit and stimulus without the comparator's strobes,
* started from the operating point, for the crossings outside CI.

.include netlist/picquad.spice

* supply and reference
Vdd VDD 0 {vdd}
Iref VDD IREF 20u

* RF at 3.0 GHz and -24 dBm
* In phase with the LO until 80 ns, turned over until 120 ns, then advanced
* by 90 degrees. The in-phase sine peaks at the middle of the LO's high
* plateau.
.param arf=28.18m
Vphase phase 0 pwl(0 0 80n 0 80.5n 3.14159265 120n 3.14159265 120.5n 1.57079633)
Brfp rfs_p 0 V = 0.5*{arf}*sin(2*3.14159265358979*3.0e9*TIME + v(phase))
Brfn rfs_n 0 V = -0.5*{arf}*sin(2*3.14159265358979*3.0e9*TIME + v(phase))
Rrfp rfs_p RFP 50
Rrfn rfs_n RFN 50

* LO 0.8 V peak-to-peak differential with 50 ps edges, exactly 3.0 GHz
.include bench/lo_drive.spice
Xlo LOP LON lo_drive vpp=0.8 t0=0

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

.control
set num_threads=1
save v(OUTP) v(OUTN)
* keep ngspice's default trtol of 7
* The logic's XSPICE bridges would lower it to 1 for the whole circuit.
set xtrtol=7

tran 20p 160n 0 20p

* average the output in each phase
let vout = v(OUTP)-v(OUTN)
let in_phase = 0
let anti_phase = 0
let quadrature = 0
meas tran in_phase avg vout from=60n to=80n
meas tran anti_phase avg vout from=100n to=120n
meas tran quadrature avg vout from=140n to=160n
if ( in_phase = 0 | anti_phase = 0 )
  echo "skew_op: an output average was not measured"
  quit 1
end

* take the offset out and find the skew, positive where the RF path lags
let offset = (in_phase + anti_phase)/2
let signal = (in_phase - anti_phase)/2
if ( signal <= 0 )
  echo "skew_op: no correct-sign output"
  quit 1
end
let skew_deg = 180/3.14159265*atan((quadrature - offset)/signal)
let signal_mv = 1000*signal
echo "signal_mv = $&signal_mv"
echo "skew_deg = $&skew_deg"
rusage time
.endc
.end
