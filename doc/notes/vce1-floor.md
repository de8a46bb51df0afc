# Vce1 under 0.45 V at slow_cold

With the cascode divider at 0.797 of VCC (Rtop 2.49 kohm, Rbot 9.76 kohm), the sparam bench gave Vce1 of 0.444 V at slow_cold (1.71 V, -20 C, wcs), below the 0.45 V floor where the npn13G2 card's valid range begins. Vbe of Q2 is highest there and the divider tracks VCC but not Vbe.

Rtop was shortened to 8.4 um (about 2.24 kohm), which puts the divider near 0.81. Vce1 is now 0.467 V at slow_cold, and Q2 keeps 1.27 V of Vce2 at most with the func tone at fast_cold. The project row vce1 holds the floor at every corner.
