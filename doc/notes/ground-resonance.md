# Rollett K below 1 near 20 GHz on the extracted core

## What failed

With the two grounds split (VSS for the input stage, VSSO for the output tank and the supply decoupling), the schematic met the project row k_ground, which holds Rollett K above 1 with 100 pH on each ground bond, a coupling of 0.3 and 25 pH shared. The least K there was 1.77 at fast_cold. The first run on the extracted core (`signoff sim signoff/lna.toml stab`, extracted) gave a least K of 0.50 at 19.98 GHz at fast_cold, with |delta| at 1.05, and K below 1 at every corner (0.66 to 0.85). Near 20 GHz S11 rose above 0 dB and S12 to -8 dB. With 50 pH bonds the same netlist still read K of 1.72 at its worst.

## Cause

Capacitance-only extraction ties every plate's capacitance to the substrate, which is VSS. The Metal5 bottom plates of Cdd and Cdamp sit over the substrate, so the extracted core carries about 230 fF between VSSO and VSS: 72 fF from the VSSO plate, 125 fF from Cdamp's DAMP plate (on VSSO through Rdamp) and 30 fF from VCC (on VSSO through Cdd). With the loop through the two bonds (100 pH each, coupled by 0.3, about 140 pH around the loop) this capacitance resonates near 20 GHz with almost no loss, and the bounce of the die's VSS there couples the output back into Q1's input loop.

## Fix

A series snubber across the two grounds, Rgnd (rppd 10 by 0.7 um, about 25 ohm, close to the resonance's characteristic impedance of about 25 ohm) with Cgnd (a 25 um square MIM, about 1 pF), damps that resonance and keeps the grounds apart at DC. At 5.8 GHz the branch is near 30 ohm against a few ohm of bond, so little of the tank's current leaks into VSS. With ideal elements in the bench we tried 12, 20 and 30 ohm alone and 25 ohm with 0.6, 1, 2 and 4 pF; 25 ohm with 1 pF gave the least K of 1.81 at 100 pH and changed S21, S11, S22 and NF at 5.8 GHz by less than 0.05 dB.

With the snubber drawn beside Ccas (`signoff sim signoff/lna.toml stab`, extracted), the least K at 100 pH is 1.79 (slow_cold, at 20 GHz) and at 50 pH 1.72 (fast_cold, at 0.5 GHz, where both ports reflect almost everything).
