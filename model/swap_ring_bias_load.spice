* Ring bias load

* Load the ring output of the bias
rring_load ib_ring bias_load 1k
