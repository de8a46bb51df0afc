# The first multiplied mirror drew its current twice

## What failed

Qref became eight instances so that the kit's per-instance area factor averages out, and so it needs eight times the 100 uA reference. The first cut multiplied IREF by 8 in the nmos mirror (MN2 eight times MN1) and copied the result 1:1 in the pmos mirror into Qref. On the schematic the active power at tt came to 9.54 mW, against 8.0 mW expected and a 10 mW limit that must also hold over mismatch (`signoff sim signoff/lna.toml wake --schematic --corner tt`).

## Cause

Both mirror outputs carry the multiplied current. MN2 sinks its 800 uA from VCC through the pmos diode MP1, and MP2 sources another 800 uA into Qref, so the multiplication cost 1.6 mA rather than 0.8 mA.

## Fix

The nmos mirror only turns the reference round (MN1 = MN2, 100 uA), and the pmos mirror does the multiplying with 4 unit fingers in MP1 against 31 in MP2. The extra current is then 100 uA plus 775 uA. The ratio of 7.75 rather than 8 brings Ic1 back to 3.40 mA at tt, the middle of its window, which matters now that Ic1 is held in its window over 30 mismatch seeds. The same run then gave 8.12 mW.
