# More bias current took Ic1 out of its window over mismatch

## What failed

With Ic1's mismatch down to about 2.5 % of its mean over the rows' 30 seeds, power over mismatch left room for more bias, which buys gain at slow_hot. XMP2 was given 33 unit fingers instead of 31 (a mirror ratio of 8.25 against 7.75, 6.5 % more current). On the extracted core, over 30 seeds at each corner, S21 at slow_hot rose from 12.36 to 12.59 dB at worst and the active power at tt reached 9.19 mW at worst, but Ic1 at tt spanned 3.45 to 3.94 mA, above the 3.9 mA top of its window (`signoff sim signoff/lna.toml sparam wake --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --samples 30`).

## Cause

The window over 30 seeds, not the power, limits the bias. Ic1 is 3.62 mA at tt with 33 fingers, with a sigma of 0.106 mA over the 30 seeds, and the highest draw came 3 sigma above the mean. The mean must therefore stay near the middle of the 2.9 to 3.9 mA window.

## Fix

XMP2 keeps 31 fingers, which puts Ic1 at 3.40 mA at tt, the middle of the window, with 3.22 to 3.59 mA over the 30 seeds. The gain at slow_hot comes from the output tap and Cex instead.
