# Rollett K below 1 near 8 GHz

## What failed

The first cut of the schematic matched well at 5.8 GHz (S21 15.1 dB, S11 -37 dB, S22 -21 dB at tt), but the stab bench read a least Rollett K of 0.64 at 8.3 GHz at tt. Between 7 and 10 GHz the output was almost lossless (|S22| near 0.98) while S21 was still about 4 dB and S12 only about -29 dB.

## Cause

The load current returns to the board through the 50 pH ground bonds, and the input loop (source, Cbin, Lb, Q1, Le) closes through the same 50 pH. The voltage the output current drops there is fed back in series with Q1's base-emitter loop. With the ground return cut to 1 pH the least K rose to 28, so the shared inductance was the cause, not the cascode base decoupling (an ideal 100 pF on VCAS changed nothing). Above the band, L1 and Cm form a series resonance near 8 GHz that shorts the tap, so the output is reflective exactly where the feedback is strongest.

## Fix

A wide rppd of about 5 ohm in series with Cm damps that series resonance. It costs about 1.7 dB of S21 before re-matching, so Q1 went from 4 x Nx=8 at 3.05 mA to 4 x Nx=9 at 3.4 mA (N from 32 to 36) and the match was set again. A parallel resistor across the tank was tried first; 600 ohm gave K of only 1.27 for 2.4 dB of gain.

Now, from `signoff run signoff/lna.toml` on the schematic, the least K is 1.26 at fast_cold and 1.72 at tt, and S21 is at least 12.3 dB (slow_hot).

## Ground return of 100 pH

The stability margin rests on the package. `make ground` runs the sparam and stab benches at every corner with the ground return at 100 pH in place of 50 pH and records what they print in doc/runs/ground_100ph.txt. From that run (schematic):

| Corner | S21 (dB) | S11 (dB) | S22 (dB) | least K |
|---|---|---|---|---|
| tt | 13.71 | -21.5 | -20.4 | 0.74 |
| slow_cold | 13.50 | -20.8 | -11.2 | 0.81 |
| slow_hot | 11.80 | -21.2 | -11.4 | 1.08 |
| fast_cold | 14.83 | -16.1 | -13.1 | 0.43 |
| fast_hot | 13.47 | -26.8 | -12.7 | 0.66 |

S11 stays inside its limit, but the amplifier is only conditionally stable there, so the ground return must be 50 pH or less, and the datasheet has to say so.
