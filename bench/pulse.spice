Picquad pulse-stream correlation in sense mode

.include netlist/picquad.spice

* supply and reference
* The run starts from the operating point; the gain bench shows the
* start-up from a supply ramp.
Vdd VDD 0 {vdd}
Iref VDD IREF 20u

* pulse shape
* One Gaussian pulse of 0.3 ns sigma on a 3.0 GHz carrier in each 5 ns
* slot, centred in the slot. A slot holds 15 carrier periods, so every
* pulse has the same carrier phase, and its tails are 1e-15 of its peak at
* the slot edges, where the bit may change sign.
.param slot=5n sigma=0.3n fc=3e9
.param arf=60m alo=0.4
.func offset(t) {t - slot*floor(t/slot) - slot/2}
.func envelope(t) {exp(-offset(t)*offset(t)/(2*sigma*sigma))}
.func carrier(t) {cos(2*3.14159265358979*fc*offset(t))}

* bit pattern
* Eight bits of 100 ns from 200 ns, + - + + - - + -, after a preamble of
* the first bit's opposite sign, so the first decision also follows a
* change of sign.
Vbit bit 0 pwl(0 -1 200n -1 200.01n 1 300n 1 300.01n -1 400n -1 400.01n 1
+ 500n 1 600n 1 600.01n -1 700n -1 800n -1 800.01n 1 900n 1 900.01n -1)

* mark the pulses
* Breakpoints at 1.2 ns either side of each pulse centre hold ngspice's
* step short across a pulse and let it grow between pulses.
Vpace pace 0 pulse(0 1 1.3n 10p 10p 2.39n 5n)

* RF pulses of 60 mV peak behind 100 ohm differential
Brfp rfs_p 0 V = 0.5*{arf}*v(bit)*envelope(TIME)*carrier(TIME)
Brfn rfs_n 0 V = -0.5*{arf}*v(bit)*envelope(TIME)*carrier(TIME)
Rrfp rfs_p RFP 50
Rrfn rfs_n RFN 50

* LO copy of 0.8 V peak-to-peak differential behind 100 ohm
* The template keeps one sign, so the output takes the sign of each bit.
Blop los_p 0 V = 0.5*{alo}*envelope(TIME)*carrier(TIME)
Blon los_n 0 V = -0.5*{alo}*envelope(TIME)*carrier(TIME)
Rlop los_p LOP 50
Rlon los_n LON 50

* sense mode with a 10 MHz TCLK
* TCLK rises 95 ns into each bit, at a slot edge half way between two
* pulses, and stays low until the first strobe. The strobe reaches the
* comparator about 1.5 ns later, through the logic's 1 ns tick, still
* between pulses.
Vtclk tclk_s 0 pulse(0 {vdd} 294.5n 1n 1n 49n 100n)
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
save v(OUTP) v(OUTN) v(DEC) v(bit) v(xdut.comp_clk) v(xdut.xcomp.op) v(xdut.xcomp.on)
+ v(xdut.xcomp.fp) v(xdut.xcomp.fn) i(Esensep) i(Esensen) v(xdut.vrf_cm) v(xdut.vlo_cm)

* keep ngspice's default trtol of 7
* The logic's XSPICE bridges would lower it to 1 for the whole circuit.
set xtrtol=7

* run the preamble and the eight bits
* A 100 ps cap reads the margins within 1% of a 20 ps cap at tt, in about
* 55% of its time. A 1 ns cap was no faster, and its settling check read
* numerical noise of up to half the limit.
tran 20p 1040n 0 100p

* check that the bias, quad current and output have settled
* Each is averaged over two slots, 50 ns before the first bit and at its start.
let iload = (i(Esensep) + i(Esensen))/2
let outcm = (v(OUTP) + v(OUTN))/2
let settle_pct = 0
foreach node v(xdut.vrf_cm) v(xdut.vlo_cm) iload outcm
  let early = 0
  let late = 0
  meas tran early avg $node from=140n to=150n
  meas tran late avg $node from=190n to=200n
  if late = 0
    echo "pulse: $node was not measured"
    quit 1
  end
  * a 1 uA floor, so a collapsed current reads as settled
  let moved = 100*abs(late - early)/(abs(late) + 1u)
  echo "pulse: $node moved $&moved % over the 50 ns before the first bit"
  if moved > settle_pct
    let settle_pct = moved
  end
end
if settle_pct > 0.1
  echo "pulse: not settled before the first bit"
  quit 1
end
echo "settle_pct = $&settle_pct"

* write the output, the comparator's filtered input, the bits, DEC and the latch
let vout = v(OUTP)-v(OUTN)
let vcomp = v(xdut.xcomp.fp)-v(xdut.xcomp.fn)
let bit = v(bit)
let dec = v(DEC)
let clk = v(xdut.comp_clk)
let latchp = v(xdut.xcomp.op)
let latchn = v(xdut.xcomp.on)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pulse.dat vout vcomp bit dec clk latchp latchn

* report the CPU time for the run log
rusage time
.endc
.end
