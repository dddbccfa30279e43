* Picquad LO driver

* 3.0 GHz trapezoid, vpp peak-to-peak differential with 50 ps edges, behind
* 50 ohm a side. t0 is the time of a rising zero crossing of LOP.
* The trapezoid is written as a behavioural source, because a pulse source
* sets four breakpoints a period and ngspice restarts with short steps after
* each, which doubled the steps of every LO-driven bench. Its corners fall
* between steps, where the 50 ohm and the pin capacitance round them anyway.
.subckt lo_drive LOP LON vpp=0.8 t0=0

* triangle of the LO phase, clipped to 50 ps edges
Blop los_p 0 V = {vpp/4}*max(-1, min(1, (1/25p)*(1/12e9
+ - abs(TIME - {t0} + 1/12e9 - floor((TIME - {t0} + 1/12e9)*3e9)/3e9 - 1/6e9))))

* mirror it for the other phase
Elon los_n 0 los_p 0 -1

* source impedance
Rlop los_p LOP 50
Rlon los_n LON 50
.ends lo_drive
