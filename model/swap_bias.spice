* Bias for swapped blocks

* Bias reference
ven en 0 {vdd}
xbias vdd 0 en ib_pump ib_ring ib_ladder ib_dcc bias
cw_ib_pump ib_pump 0 5f
cw_ib_ring ib_ring 0 8f
cw_ib_ladder ib_ladder 0 5f
cw_ib_dcc ib_dcc 0 8f

* Load unused outputs
* A diode-connected PMOS sits about 0.7 V below vdd, so 1 kOhm to that level stands in for it.
vbias_load bias_load 0 {vdd - 0.7}
rladder_load ib_ladder bias_load 1k
rdcc_load ib_dcc bias_load 1k
