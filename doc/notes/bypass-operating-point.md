# Operating point with the bypass in place

With lna_bypass in lna, the first whole sign-off run (`signoff run signoff/lna.toml`, extracted core) lost runs in three places to the operating point:

- sparam at slow_hot, mismatch sample 4 (row s21_mismatch_slow_hot): ngspice's first Newton attempt diverged, dynamic gmin stepping, true gmin stepping and source stepping failed in turn, with "singular matrix" at the internal gate nodes (GP) of the through switches, the shunt switch and the detune switch, and the transient start failed with "timestep too small";
- the model and model_fit benches at tt: their transistor wake deck printed "singular matrix" at the detune switch's gate before gmin stepping found the point, and the bench stops on that message (so does the model_fit bench, which runs the same deck);
- the model bench at slow_hot: the same at the parting switch's gate, in the model's compression deck at -40 dBm.

The same message came in 24 run logs of that run in all, every time before gmin stepping or during it, and in the other logs the point was found.

## Cause

The first Newton attempt from ngspice's initial guess diverges at the hot corners through the HBTs' self-heating (doc/notes/simulator-warnings.md). Each switch of the bypass has its gate behind a 20 kohm rppd, and while an attempt has put nodes gigavolts away, the gate and the device's internal gate node form an island that only capacitance ties to the rest at DC, so the matrix is singular there. Before the bypass the core had no such islands, and gmin stepping recovered from the diverged attempt every time.

## Fix

The benches' shared fixture (benches/rig.spice) sets `.options noopiter`, so every bench starts the operating point from gmin stepping and never makes the diverging attempt. Nothing changes in ip/.

On the failing deck of slow_hot sample 4, run again with ngspice 45 from the folder signoff wrote, the operating point failed as before as written, and S21 read 12.29777 dB with noopiter, 12.29777 dB with gmin at 1e-15 instead, and 12.29778 dB with rshunt at 1e12 ohm instead. rshunt would add leakage to the sleep current, and the gmin change only moves the stepping path, so noopiter is the one taken. Earlier, on the core alone, noopiter left NF at slow_hot unchanged to the last digit (doc/notes/simulator-warnings.md).
