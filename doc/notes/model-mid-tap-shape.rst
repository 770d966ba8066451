Ring shape missed the band table at the mid tap
===============================================

A free cubic fitted to the ring's frequency against ctrl put the mid-tap ratio at 0.9966, 0.9958 and 1.0058 in bands 0, 7 and 15 at tt. The band search counts at the mid tap, so a 0.4 % error there moves a count near a band's edge by about 0.14 of a count and can change the band that the search keeps.

The cubic is now held to 1 at the mid tap, with only its three slopes fitted, so the model's band table at the mid tap is the measured one.
