Picquad model: quad source node

* The core with its bias and gate networks, the LO gates at the plateau
* and no RF, as in the core deck. The outputs are held at their operating
* voltage and one quad source node is forced from near ground to the
* supply. The forcing source's current is the node's DC load, and the held
* outputs give what the quad passes. The node has a deck of its own, since
* a source left on it, even behind 1 Tohm, stopped the core deck's free
* transient at its first step at slow_hot.

* supply and reference
Vdd VDD 0 {vdd}
Iref VDD IREF 20u

* pins at rest behind the coupling capacitors
Rrfp RFP 0 50
Rrfn RFN 0 50
Rlop LOP 0 50
Rlon LON 0 50

* gain range, first unless a row sets gsel
.param gsel=0
Vgsel GSEL 0 {gsel*vdd}

* blocks ahead of the lowpass
Xbias VDD 0 IREF vrf_cm vlo_cm vbp vbpc vbn vtn rs GSEL gsel_buf gselb vbh bias
Xinput RFP RFN LOP LON gp gn lp ln bgp bgn blp bln 0 gsel_buf input_network
Xmux VDD 0 0 0 0 vrf_cm vlo_cm vtn gp gn lp ln bgp bgn blp bln testmux
Xcore VDD 0 gp gn lp ln op on vbp vbpc rs vbh gsel_buf gilbert_core
Xlpf op on bp bn 0 gselb lowpass

* gates about their bias, the LO at its plateau
Egp gp vrf_cm 0 0 0
Egn gn vrf_cm 0 0 0
Elp lp vlo_cm lod 0 0.5
Eln ln vlo_cm lod 0 -0.5
Vlod lod 0 dc {alo}

* hold the outputs
Vhp op 0 dc {vop}
Vhn on 0 dc {vop}

* force one quad source node
Vnode xcore.sp 0 dc {nodelow}

.csparam nodelow={nodelow}
.csparam nodemid={nodemid}
.csparam nodestep={nodestep}
.csparam nodeabove={nodeabove}
.param nodehigh={vdd}
.csparam nodehigh={nodehigh}
.csparam nodecoarse={nodecoarse}

.control
set num_threads=1
save i(Vhp) i(Vhn) i(Vnode)
set wr_singlescale
set wr_vecnames
option numdgt=7

* sweep the node finely where the pair reaches inside its knee
dc Vnode $&nodelow $&nodemid $&nodestep
let iop = i(Vhp)
let ion = i(Vhn)
let inode = i(Vnode)
wrdata model_node.dat iop ion inode

* sweep the rest coarsely up to the supply, where the quad side is off
dc Vnode $&nodeabove $&nodehigh $&nodecoarse
let iop = i(Vhp)
let ion = i(Vhn)
let inode = i(Vnode)
wrdata model_node_high.dat iop ion inode

rusage time
.endc
.end
