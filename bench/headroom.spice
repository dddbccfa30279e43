Picquad quad standing current at the compression point

* The blocks are placed at bench level, so the gates can be held at DC.
* k is the quad side's standing current over the pair's current swing at
* the RF peak of -12 dBm (112 mV differential), taken whole at the gates.
* With lp high the sn side's quad current flows in the op load alone, so
* both are read from that load's drop over its resistance in place.
.include bench/headroom_body.spice

.end
