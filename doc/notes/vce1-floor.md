# Vce1 under 0.45 V at slow_cold

With the cascode divider at 0.797 of VCC (Rtop 2.49 kohm, Rbot 9.76 kohm), the sparam bench gave Vce1 of 0.444 V at slow_cold (1.71 V, -20 C, wcs), below the 0.45 V floor where the npn13G2 card's valid range begins. Vbe of Q2 is highest there and the divider tracks VCC but not Vbe.

Rtop was shortened to 8.4 um (about 2.24 kohm), which puts the divider near 0.81, and gave 0.467 V. S3 then still dropped 68 mV at tt, so it was widened from 20 um to 40 um (34 mV), and Vce1 at slow_cold is now 0.494 V. The project row vce1 holds the floor at every corner, and the row vce2 holds Q2's peak with the func tone under 1.6 V.
