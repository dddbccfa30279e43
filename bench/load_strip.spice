* Load strip length

* Each core load is four res_high_po strips 5.73 um wide and this long, as
* in netlist/gilbert_core.spice, and the first range shunts the upper two.
* The benches sense the first range's load current with two strips of the
* same size, which read it about 2% high for the shunt's resistance.
.param lstrip=14
