* Pump model
* Current per code from the transistor pump's held currents at the corner, each direction on its own
* line i = a + b code, times gain, the transistor detector and pump's charge slope at their lock point
* against the held current. Their net charge per cycle at zero phase error is added while up and dn
* overlap, so the model settles at their static phase error and, like them, moves ctrl only at the
* edges. overlap is the time integral of up times dn in one overlap, in seconds.
* Both sources fold back within 0.15 to 0.45 V of a rail, where the transistor pump's sources and
* switches leave saturation. The device is umbrack_pump in model/pump.va, compiled into ring.osdi.
.subckt model_pump vdd up dn c0 c1 c2 c3 c4 loop_en bias ctrl
+ params: supply=1.8 up_a=0 up_b=1.85u dn_a=0 dn_b=1.85u offset_charge=0 overlap=250p gain=1 enabled=1

npump up dn c0 c1 c2 c3 c4 loop_en bias ctrl pump_device
.model pump_device umbrack_pump supply={supply} up_a={up_a} up_b={up_b} dn_a={dn_a} dn_b={dn_b} offset_charge={offset_charge}
+ overlap={overlap} gain={gain} enabled={enabled}

.ends model_pump
