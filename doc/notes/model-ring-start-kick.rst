Ring fit point without oscillation at ff
========================================

The model bench at ff stopped in its block fit with "ring point (0, 0.45, None) gave no oscillation". Each ring point starts from the operating point, where the ring sits balanced, and at ff in band 0 with ctrl at 0.45 V it had not left that point within the 22 ns run, so no edge came after the first 8 ns. The other points had started by chance.

The ring deck now holds its first node low at the start (``.ic v(xring.n1)=0``), as the oscillator bench does, so every point starts at once.
