# The model's noise figure 0.03 to 0.04 dB high

## What failed

The model's noise figure read above the transistors' at every corner, and the datasheet put it down to the noise of the decoupling's and the snubber's resistors, which the model did not carry. Noise that is left out can only make the model read low, so that reason could not hold. The model bench (`signoff sim signoff/lna.toml model`, extracted core) gave, before the fix:

| Corner | NF, model | NF, transistors | Model less transistors |
|---|---|---|---|
| tt | 1.7358 dB | 1.7038 dB | +0.032 dB |
| slow_hot | 2.5058 dB | 2.4641 dB | +0.042 dB |

## Cause

We split the output noise of both noise decks by device, rerunning the bench's own transistors_noise and model_noise decks at tt and slow_hot with a summary point in .noise. The coils gave the same output noise on both sides within 0.5 %, and the fixture's reference, EN resistor and supply bond gave less than 0.02 % on either side, so neither the fixture nor the temperature of a source made the difference. LBIN did. The model carried LBIN's short-circuit noise current as a source of its own from LBIN to VSS, uncorrelated with the other ports, and at tt that source gave 2.41e-19 V²/Hz at the output, where the transistors' feed resistor gave 1.55e-19 V²/Hz.

LBIN's density at tt is 1.30e-23 A²/Hz. The feed resistor's thermal noise accounts for 8.4e-24 A²/Hz of it (its 505 uS at 300 K), and Cbin for the other 4.6e-24 A²/Hz. The kit's cap_cmim has 55 mohm in series with its plates, and seen through Cbin's 14 ohm reactance its thermal noise is a large short-circuit current. That source lies between RFIN and LBIN, so its currents into the two ports are equal and opposite. In the transistors it is 55 mohm in series with the 50 ohm source and adds 0.24 % of the output noise. Put at LBIN alone, to VSS, it added 3.4 % at tt, which is the +0.032 dB. At slow_hot it is 42 % of LBIN's density.

The model also left out the noise at VCC and VSSO, mostly the decoupling's damping resistor (0.57 % of the output noise at tt) and the ground snubber (0.12 %). That made it read low by about 0.01 dB and hid part of the excess. A card with LBIN's density cut to the feed resistor's share alone read 1.688 dB at tt, 0.016 dB low.

## Fix

The fixture now measures the short-circuit noise currents of seven ports (BASE, EMIT, COLL, LBIN, RFIN, VCC and VSSO) with every correlation between them, and the model injects them through the Cholesky factor of that 7 by 7 matrix. Each correlation is read from the densities of the pair's difference, once plain and once with the second current turned by 90 degrees, with `noise v(a,b)` in the fixture's loops. TAP and RFOUT are left out, because Cbout's series resistance is their only source and it adds 0.01 % of the output noise. The same bench after the fix:

| Corner | NF, model | NF, transistors | Model less transistors |
|---|---|---|---|
| tt | 1.7043 dB | 1.7038 dB | +0.0005 dB |
| slow_hot | 2.4669 dB | 2.4641 dB | +0.0028 dB |

The rest is within 0.003 dB. Part of it is rhold, the 20 kohm that holds LBIN at EMIT's DC level for the transient. It is noiseless and the fit does not take its 50 uS out of the admittances, and a card with rhold at 200 kohm read 0.0025 dB lower at tt. It stays at 20 kohm, since near 1 Mohm the model's transient stalls at the EN edge. The fitted admittances also moved by about 1e-4 of their value with the fixture's new elements, and the model's S21 at slow_hot by 0.0004 dB, because the fixture's operating point converges only within reltol.
