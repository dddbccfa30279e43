Picquad quad standing current with the drawn core

* The drawn core comes from its extraction; every other block is placed
* from its schematic here. The circuit and its control block are those of
* bench/headroom.spice.
* k is the quad side's standing current over the pair's current swing at
* the RF peak of -12 dBm (112 mV differential), taken whole at the gates.
* With lp high the sn side's quad current flows in the op load alone, so
* both are read from that load's current.
.include netlist/bias.spice
.include netlist/input_network.spice
.include netlist/testmux.spice
.include netlist/lowpass.spice
.include netlist/buffer.spice
.include netlist/comparator.spice

* supply and reference
Vdd VDD 0 {vdd}
Iref VDD IREF 20u

* RF and LO drivers at rest
Rrfp RFP 0 50
Rrfn RFN 0 50
Rlop LOP 0 50
Rlon LON 0 50

* blocks of the signal path
.include bench/open_blocks.spice

* hold the RF gates about vrf_cm and the quad in one state
Vgp gp vrf_cm dc 0
Vgn gn vrf_cm dc 0
Vfrzp lp vlo_cm dc 0.2
Vfrzn ln vlo_cm dc -0.2

* load current sense
* Two strips of the loads' own size, with the op load's drop across them,
* carry that load's current; the core's devices are not read by name.
.include bench/load_strip.spice
Esensetop sensetop 0 VDD 0 1
XRsensea sensetop sensem 0 sky130_fd_pr__res_high_po_5p73 l={lstrip}
XRsenseb sensem sense 0 sky130_fd_pr__res_high_po_5p73 l={lstrip}
Esense sense 0 op 0 1

.control
set num_threads=1

* read the standing currents
op
let standing = i(Esense)
set standing = "$&standing"

* swing the RF gates to the -12 dBm peak
alter Vgp dc = 0.056
alter Vgn dc = -0.056
op
let low = i(Esense)
let swing = $standing - low
let standing = $standing
if ( standing < 1e-5 | swing < 1e-5 )
  echo "core_headroom: no standing current or no swing"
  quit 1
end
let k = standing / swing
let standing_ua = standing * 1e6
let swing_ua = swing * 1e6
echo "core_headroom: standing $&standing_ua uA, swing $&swing_ua uA"
echo "standing_ua = $&standing_ua"
echo "k = $&k"

* report the CPU time for the run log
rusage time
.endc
.end
