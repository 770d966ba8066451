* Netlist of includes
.include ../../spice/pfd.spice
.include ../../spice/pump.spice
