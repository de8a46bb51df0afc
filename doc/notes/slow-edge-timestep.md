# 10 us BYP edge: the solver stopped at the Schmitt trigger's switch

`make slow-edges` first stopped at fast_cold and fast_hot with BYP rising over 10 us: "Timestep too small; time = 1.155e-05, timestep = 6.25e-21", naming Q1. That is the moment BYP passes the Schmitt trigger's upper threshold (about 1.24 V at 1.89 V), when lna_mode's feedback pair flips, AMPEN falls and the amplifier's 3.5 mA stops within a few ns. Until then every node was still, so the solver had grown its step to several ns and met the regenerative switch of 1 fF nodes with it. At tt and at the slow corners, and with EN's 10 us edges, the run went through.

## What was run

The deck of fast_cold, reduced to 13 us, as signoff wrote it, with ngspice 45:

| Deck | Result | Largest Vce2 while Q2 conducts | Q2 conducts until |
|---|---|---|---|
| as written (gear, reltol 1e-4) | stops at 11.547 us | | |
| with a 1 ns step limit | runs, 25 s | 1.2965 V | 11.5575 us |
| trapezoidal integration instead of gear | runs, 8 s | 1.2964 V | 11.5575 us |
| gear at the default reltol of 1e-3 | runs, 9 s | 1.2960 V | 11.5566 us |

The three that run agree to 0.5 mV and 1 ns. The deck takes the 1 ns step limit, which keeps its integration method and tolerance. The first run had also taken the board's reference down along with the BYP ramp, so Ic1 followed the ramp; the deck now keeps the reference on until the ramp into sleep or bypass has ended, as the datasheet asks of a board.

Nothing changes in lna_mode. Its nodes carry estimated wire loads of 1 to 4 fF, and the drawn cell's extracted capacitance will replace them.
