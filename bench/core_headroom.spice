Picquad quad standing current with the drawn core

* The drawn core comes from its extraction; every other block is placed
* from its schematic here. The circuit and its control block are those of
* bench/headroom.spice.
.include netlist/bias.spice
.include netlist/input_network.spice
.include netlist/testmux.spice
.include netlist/lowpass.spice
.include netlist/buffer.spice
.include netlist/comparator.spice
.include bench/headroom_body.spice

.end
