* Bridge models for swapped blocks

* Drive transistor inputs
* XSPICE edges into a transistor gate get 50 ps ramps, because a zero-time step would
* throw charge through the gate capacitance and pull the time step down at every edge.
.model edge_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
