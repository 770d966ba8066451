* Detector model
* Tri-state phase-frequency detector: up is set by ref, dn by fb, and both clear once both are
* set. The flops' clock delays and the reset path are the transistor detector's, measured at the
* corner, so the up and dn pulses at lock have the transistor's reset pulse width.
.subckt model_detector ref fb up dn

ahigh high det_high
aup high ref null clear up upb det_up
adn high fb null clear dn dnb det_dn
aclear [up dn] clear det_reset

.ends model_detector
