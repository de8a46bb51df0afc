# Scaling the coils' skin resistor alone lowered their loss

## What failed

The lumped coils gained the aluminium's temperature coefficient, 3.53e-3 per kelvin on the DC resistance and its square root on the skin-effect part. The first version put tc1 and tc2 on RSKIN only. An ngspice deck of Lb alone, with rdc set to 0 so that only the skin-effect part is left, read its loss at 5.8 GHz as 6.312 ohm at 27 C and 6.284 ohm at 85 C, so a 10 % higher RSKIN made the coil slightly better at 85 C.

## Cause

The skin-effect part is RSKIN in parallel with LSKIN, with the corner at 5.8 GHz, so that it stands for the surface impedance (1 + j) Rs. The real part of that pair is R X^2/(R^2 + X^2), which falls when R alone rises past the corner.

## Fix

LSKIN carries the same tc1 and tc2 as RSKIN, so that the whole section scales with the square root of the resistivity, as a surface impedance does. The internal reactance rises with it, which moves Lb by 0.6 % at 85 C. tests/test_coils.py checks the DC resistance and the 5.8 GHz loss of every coil at 85 C and -20 C against those rules.
