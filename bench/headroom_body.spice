* Picquad headroom bench body

* The headroom benches of the whole circuit and of the drawn core share
* this circuit and its control block; each adds its title and includes.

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
* vpeak is each gate's share of the compression point's peak: 56 mV for
* -12 dBm, 28 mV for the second range's -18 dBm
.param vpeak=0.056
.csparam vpeak={vpeak}
Vgp gp vrf_cm dc 0
Vgn gn vrf_cm dc 0
Vfrzp lp vlo_cm dc 0.2
Vfrzn ln vlo_cm dc -0.2

* load resistance probe
* A current drawn from op with the quad off measures the op load in place,
* with any wiring and head resistance that an extraction adds to it.
Iprobe op 0 dc 0

.control
set num_threads=1

* measure the op load in place, quad off
alter Vfrzp dc = -1.2
alter Vfrzn dc = -1.2
alter Iprobe dc = 100u
op
let drop = v(VDD) - v(op)
let rload = drop / 100u
set rload = "$&rload"
alter Iprobe dc = 0
alter Vfrzp dc = 0.2
alter Vfrzn dc = -0.2
if ( rload < 100 | rload > 10k )
  echo "headroom: load resistance $&rload ohm is out of range"
  quit 1
end

* read the standing current
op
let standing = (v(VDD) - v(op)) / $rload
set standing = "$&standing"

* swing the RF gates to the compression point's peak
let vgp = vpeak
let vgn = -vpeak
alter Vgp dc = $&vgp
alter Vgn dc = $&vgn
op
let low = (v(VDD) - v(op)) / $rload
let swing = $standing - low
let standing = $standing
if ( standing < 1e-5 | swing < 1e-5 )
  echo "headroom: no standing current or no swing"
  quit 1
end
let k = standing / swing
let standing_ua = standing * 1e6
let swing_ua = swing * 1e6
let rload_ohm = $rload
echo "headroom: op load $&rload_ohm ohm, standing $&standing_ua uA, swing $&swing_ua uA"
echo "rload_ohm = $&rload_ohm"
echo "standing_ua = $&standing_ua"
echo "k = $&k"

* report the CPU time for the run log
rusage time
.endc
