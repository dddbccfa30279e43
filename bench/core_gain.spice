Picquad conversion gain with the drawn core

* The drawn core comes from its extraction; every other block is placed
* from its schematic here. The run starts from the operating point, since
* the whole circuit's gain bench shows the start-up from a supply ramp.
.include netlist/bias.spice
.include netlist/input_network.spice
.include netlist/testmux.spice
.include netlist/lowpass.spice
.include netlist/buffer.spice
.include netlist/comparator.spice

.include bench/gain_op_body.spice

.end
