Picquad model check: two-tone transistor run

* The whole circuit with two RF tones at 3.1 and 3.11 GHz and the LO at
* exactly 3.0 GHz, so the fundamentals fall at 100 and 110 MHz and the
* third-order products at 90 and 120 MHz, all whole periods of 10 MHz.
* It starts from the operating point with the supply already up, settles
* for 60 ns, reads the lower level over 60 to 160 ns and the higher one,
* 10 ns after its step, over 170 to 270 ns.

.include netlist/picquad.spice

* supply and reference
Vdd VDD 0 {vdd}
Iref VDD IREF 20u

* two tones from 100 ohm differential, each about -25 dBm, then -20 dBm
* Peak differential amplitude a tone behind the source resistors; the
* script reads the levels at the pins.
.param arf1=25.15m
.param arf2=44.72m
Vamp amp 0 pwl(0 {arf1} 160n {arf1} 160.5n {arf2})
Brfp rfs_p 0 V = 0.5*v(amp)*(sin(6.28318530717959*3.1e9*TIME) + sin(6.28318530717959*3.11e9*TIME))
Brfn rfs_n 0 V = -0.5*v(amp)*(sin(6.28318530717959*3.1e9*TIME) + sin(6.28318530717959*3.11e9*TIME))
Rrfp rfs_p RFP 50
Rrfn rfs_n RFN 50

* LO 0.8 V peak-to-peak differential with 50 ps edges, exactly 3.0 GHz
* It starts half way up its first edge, so the operating point sees the LO
* at its mean and the coupling capacitors start charged to it.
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

.control
set num_threads=1
save v(RFP) v(RFN) v(OUTP) v(OUTN) v(xdut.vrf_cm) v(xdut.vlo_cm) v(xdut.op) v(xdut.on)

* keep ngspice's default trtol of 7
* The logic's XSPICE bridges would lower it to 1 for the whole circuit.
set xtrtol=7

* run both levels in one transient
tran 10p 270n 0 10p

* write the record for the two-tone script
linearize v(RFP) v(RFN) v(OUTP) v(OUTN) v(xdut.vrf_cm) v(xdut.vlo_cm) v(xdut.op) v(xdut.on)
let vin = v(RFP)-v(RFN)
let vout = v(OUTP)-v(OUTN)
let vrfcm = v(xdut.vrf_cm)
let vlocm = v(xdut.vlo_cm)
let opcm = (v(xdut.op)+v(xdut.on))/2
let outcm = (v(OUTP)+v(OUTN))/2
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata model_two_tone.dat vin vout vrfcm vlocm opcm outcm

* report the CPU time for the run log
rusage time
.endc
.end
