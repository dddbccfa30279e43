* Load strip length

* Each core load is two res_high_po strips 5.73 um wide and this long, as
* in netlist/gilbert_core.spice. The benches sense the load current with
* strips of the same size.
.param lstrip=13.5
