# Bypass settling: the shunt block's bias resistors

The row on the path settled after BYP rises (at most 200 ns, the output tone within 0.5 dB of its final level) first read 203.6 ns at slow_hot, with 182.9 ns at slow_cold, 153 ns at tt and 111.7 ns at fast_cold. Every bias resistor of lna_bypass was then 10 kohm (rppd 0.5 by 19.5 um), on 2.9 pF blocks. Those are the byp_rise bench's figures on the extracted core, from a deck that carried the tone from 0.1 us to 0.45 us with reltol 1e-4 and trtol 1.

## Cause

The shunt arm's block CSH sits between the middle of the through path (NMID, biased from THRUB) and the shunt switch's drain (NSH, biased from THRU). When the path closes, THRUB falls from VCC to 0 and THRU rises from 0 to VCC, so the voltage across CSH swings by twice VCC, and it recharges through RMID and RSH in series. The middle node stays off its final bias while it does, and the through switches' channel resistance, set by their gate against that bias, follows it. At ss and 85 C, where the switches are weakest, the last 0.5 dB of the tone took that recharge's time.

## Fix

RMID, RSH and ROUT are 4 kohm (rppd 0.5 by 7.8 um). RIN stays at 10 kohm, because it is the only bias resistor whose noise reaches RFIN in gain mode, through CIN (0.03 dB of NF). In gain mode RMID and ROUT sit behind the open through switches and RSH behind the shunt switch that is on, so their noise stays off the gain path. With RMID and RSH at 4 kohm slow_hot read 163.7 ns, slow_cold 147.9 ns and tt 123.8 ns. With ROUT at 4 kohm as well, slow_hot read 148.6 ns.

The byp_rise bench now starts 80 ns before the edge and stops at 0.35 us with ngspice's default tolerances under the same 8.6 ps step limit. It reads 146.2 ns at slow_hot and 85.0 to 133.0 ns at the other corners (`signoff sim signoff/lna.toml` with the bypass benches at the five corners, extracted core).
