Picquad output ripple from supply ripple

.include netlist/picquad.spice

* supply with ripple, and reference
* The run starts from the operating point, and the ripple starts at its
* zero crossing, so the supply has no step. A ripple of 100 MHz or more
* starts at 20 ns and settles for 100 ns; the bias check averages it out
* over whole periods. A slower one starts after the check, at 120 ns.
.param fripple=100e6
.param aripple=10m
.param tripple={fripple >= 100e6 ? 20n : 120n}
.csparam fripple={fripple}
.csparam tripple={tripple}
Vdd VDD 0 sin({vdd} {aripple} {fripple} {tripple})
Iref VDD IREF 20u

* no RF
Rrfp RFP 0 50
Rrfn RFN 0 50

* LO 0.8 V peak-to-peak differential with 50 ps edges
* It starts half way up its first edge, so the operating point sees the LO
* at its mean.
.include bench/lo_drive.spice
Xlo LOP LON lo_drive vpp=0.8 t0=0

* comparator idle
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

.control
set num_threads=1
save v(VDD) v(OUTP) v(OUTN) v(xdut.vrf_cm) v(xdut.vlo_cm)

* size the windows from the ripple frequency
* Each window is one period. A fast ripple is read twice in a row from
* 120 ns; a slow one settles for 250 ns and is read again a quarter
* period later.
let period = 1/fripple
let periods = 1
if fripple >= 100e6
  let first = 120n
  let lag = period
  let check = period
else
  let first = tripple + 250n
  let lag = period/4
  let check = 10n
end
let tstop = first + lag + periods*period
echo "frequency = $&fripple" > supply_windows.txt
echo "first = $&first" >> supply_windows.txt
echo "lag = $&lag" >> supply_windows.txt
echo "periods = $&periods" >> supply_windows.txt

* keep ngspice's default trtol of 7
* The logic's XSPICE bridges would lower it to 1 for the whole circuit.
set xtrtol=7

tran 20p $&tstop 0 20p

* check that the bias has settled
* Each is averaged from 60 ns and from 110 ns, over 10 ns or one period
* of a fast ripple.
let outcm = (v(OUTP) + v(OUTN))/2
let settle_pct = 0
let early_end = 60n + check
let late_end = 110n + check
foreach node v(xdut.vrf_cm) v(xdut.vlo_cm) outcm
  let early = 0
  let late = 0
  meas tran early avg $node from=60n to=$&early_end
  meas tran late avg $node from=110n to=$&late_end
  if late = 0
    echo "supply: $node was not measured"
    quit 1
  end
  * a 1 uA floor, so a collapsed current reads as settled
  let moved = 100*abs(late - early)/(abs(late) + 1u)
  echo "supply: $node moved $&moved % over 50 ns"
  if moved > settle_pct
    let settle_pct = moved
  end
end
if settle_pct > 0.1
  echo "supply: the bias has not settled"
  quit 1
end
echo "settle_pct = $&settle_pct"

* write the supply and both outputs for the supply script
linearize v(VDD) v(OUTP) v(OUTN)
let vsupply = v(VDD)
let outp = v(OUTP)
let outn = v(OUTN)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata supply.dat vsupply outp outn

* report the CPU time for the run log
rusage time
.endc
.end
