# Heavy ground bonds lost their margin with the resized core

## What failed

After the mirror was resized, the output tank centred and the coils given their temperature coefficient, `make ground` (doc/runs/ground_returns.txt, extracted) showed that the package limits in the datasheet no longer held. With 100 pH on each ground, coupled by 0.3 and 25 pH shared, S22 at fast_cold was -9.7 dB against -10.7 dB before. With the same bonds coupled by 0.5 the least Rollett K was 0.94 at fast_cold, near 9 GHz, where the earlier core gave 1.18. Uncoupled 150 pH bonds gave K 0.49 near 12 GHz (1.24 before). The rows of the specification and the own row k_ground (100 pH, k = 0.3, 25 pH shared, K 1.47 at fast_cold) still hold.

## Cause

Most of the loss is at fast_cold, where the gain is highest. The coils' resistance is 8 to 17 % lower at -20 C than at 27 C, and without the temperature coefficient K at 100 pH and k = 0.5 read 1.02 instead of 0.94 (a scratch run on a copy of the project, `signoff sim signoff/lna.toml stab --corner fast_cold --at lground=100p,150p --at kground=0.5,0 --at lshared=25p`). The rest came with the resized core, its smaller Cex and the redrawn array, and we did not separate it further. The schematic alone gives K 1.12 in the same case, so the drawn core's own wiring takes part.

## Fix

The 9 GHz dip is the series resonance of L1 with Cm, which Rcm damps. Doubling Rcm's length (RCM_L 1.0 um) raised K at 100 pH and k = 0.5 to 1.36, but S21 at slow_hot fell from 12.55 to 11.65 dB (same scratch runs), which would spend the gain margin that the resize bought for the bypass switch. We kept Rcm and narrowed the package limit instead: each ground at most 50 pH, with the bonds coupled by anything from 0 to 0.5 and 25 pH shared. There S22 is -10.5 dB at worst (uncoupled, fast_cold), S11 -12.2 dB and K 1.27 (k = 0.5, fast_cold).
