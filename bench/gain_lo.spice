Picquad conversion gain at the ends of the LO drive

* The gain bench's circuit from the operating point; the configuration
* sets lo_vpp for each run.
.include bench/gain_op_body.spice

.end
