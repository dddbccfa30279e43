Picquad GSEL driven by a logic cell

* A sky130_fd_sc_hd__buf_1 on VDD and VSS drives GSEL low from a 10 ns
* supply ramp, then high at 300 ns and low again at 600 ns. GSEL must
* follow the cell, and the cell's output must carry no static current.

.include netlist/picquad.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply and reference from zero in 10 ns
Vdd VDD 0 pwl(0 0 10n {vdd})
Iref VDD IREF pwl(0 0 10n 20u)

* RF and LO quiet behind 100 ohm differential
Rrfp RFP 0 50
Rrfn RFN 0 50
Rlop LOP 0 50
Rlon LON 0 50

* test controls held still
Vtclk TCLK 0 0
Vtrst TRST_N 0 0
Vtest TEST 0 0

* output load
Coutp OUTP 0 250f
Coutn OUTN 0 250f

* range cell, low, high at 300 ns, low at 600 ns
* Vcell senses the current in the cell's output.
Vgin gin 0 pwl(0 0 300n 0 301n {vdd} 600n {vdd} 601n 0)
Xcell gin 0 0 VDD VDD gcell sky130_fd_sc_hd__buf_1
Vcell gcell GSEL 0

Xdut VDD 0 IREF RFP RFN LOP LON OUTP OUTN TCLK TRST_N TEST SIG3 SIG2 SIG1 SIG0 PASS DONE DEC GSEL picquad

.control
set num_threads=1
save v(VDD) v(GSEL) i(Vcell)

* keep ngspice's default trtol of 7
* The logic's XSPICE bridges would lower it to 1 for the whole circuit.
set xtrtol=7

echo "gsel_drive: 10 ns supply ramp, cell low, high at 300 ns, low at 600 ns, 900 ns of transient"
tran 100p 900n 0 1n

* measure GSEL and the cell's current late in each level
meas tran vdd_avg avg v(VDD) from=250n to=900n
meas tran low1 avg v(GSEL) from=250n to=300n
meas tran high avg v(GSEL) from=550n to=600n
meas tran low2 avg v(GSEL) from=850n to=900n
meas tran ilow1 avg i(Vcell) from=250n to=300n
meas tran ihigh avg i(Vcell) from=550n to=600n
meas tran ilow2 avg i(Vcell) from=850n to=900n
if vdd_avg < 1
  echo "gsel_drive: the supply was not measured"
  quit 1
end

* report the worst level and the worst current
let err1 = 100*abs(low1)/vdd_avg
let err2 = 100*abs(vdd_avg - high)/vdd_avg
let err3 = 100*abs(low2)/vdd_avg
let worst12 = (err1 + err2 + abs(err1 - err2))/2
let gsel_error_pct = (worst12 + err3 + abs(worst12 - err3))/2
let i1 = abs(ilow1)
let i2 = abs(ihigh)
let i3 = abs(ilow2)
let worsti = (i1 + i2 + abs(i1 - i2))/2
let gsel_drive_ua = 1e6*(worsti + i3 + abs(worsti - i3))/2
echo "gsel_drive: GSEL $&low1 V, $&high V, $&low2 V; cell current $&ilow1 A, $&ihigh A, $&ilow2 A"
echo "gsel_error_pct = $&gsel_error_pct"
echo "gsel_drive_ua = $&gsel_drive_ua"

* report the CPU time for the run log
rusage time
.endc
.end
