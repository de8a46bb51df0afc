# THRUB's step against the bypass's real loads

When lna_mode was drawn, its bench load (benches/mode_load.spice) was rewritten from lumped estimates into the real devices that lna_mode's outputs drive in lna: the gate resistors and gates of the through path's switches, of the parting switch and of the detune switch, the channel-bias resistors and their DC blocks, and AMPEN's inverter and S4 in the core. `make mode` on the extracted lna_mode with a 60 um THRUB pmos then counted 8 transitions of THRUB with 10 us edges at tt, slow_cold and fast_hot, where the datasheet gives four. AMPEN and THRU made their four, and the break before make held at 36.4 ns or more.

## Cause

THRUB drives RIN, RMID and ROUT (10, 4 and 4 kohm) into blocks of 2.9 pF and two 20 kohm gate resistors, about 1.4 kohm in all, not the 2.9 kohm that the 60 um pmos was sized for. When BYP falls, THRUB steps at once to what the pmos and that load divide, then creeps to VCC as the blocks charge. The step reached only 86 to 91 % of VCC over the corners. A few hundred ps later THRU falls, and its pull through RSH, the shunt arm's block CSH and RMID draws THRUB back by about 25 mV. Where the step sat near 90 %, THRUB crossed the bench's 90 % threshold three times. It never came near the 50 % threshold, so the mode never changed, but the edge was not clean.

## Fix

The THRUB pmos is 120 um (12 fingers of 10 um). THRUB's step now holds at 92.1 % of VCC or more after THRU's pull (slow_hot, 95.5 % at fast_cold), and `make mode` counts four transitions of every output at the five corners (extracted lna_mode, doc/runs/mode.txt). The cell grew from 87.2 to 92.2 um in width.
