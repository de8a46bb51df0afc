# Third-order products buried in integration error

The first two-tone run on the transistors (tones of -35 dBm at 5.80 and 5.81 GHz, Gear with reltol 1e-4 and ngspice's own step control) gave a product near -69 dBm and an IIP3 of -10.7 dBm at tt, just above the specification's -12 dBm. A second run 6 dB higher moved the product by only 2.4 dB, a slope of 0.4 where a real third-order product has 3. Trapezoidal integration moved the floor to -75 dBm, and reltol 1e-5 to -80 dBm, so the floor was integration error and not the circuit.

With the step held to 2 ps the product falls to -94 dBm at tt and the slope reads 2.85, and IIP3 is +1.8 dBm. The twotone bench now limits the step to 2 ps and starts the tones at 0.4 us to keep the run near two minutes a corner. The meas twotone command prints im3_slope from the second level, so a floor of this kind shows at once. A figure taken without the slope check would have passed the IIP3 limit with 10 dB less margin than the circuit has, and would have hidden what the circuit does.
