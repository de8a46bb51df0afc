Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who got only the specification and the plan. Their findings (R1 to R21) were folded into the plan and then into the circuits, and no requirement was eased. The tables below give, for each finding, the fix as built and what covers it now. Every figure of the circuit quoted here comes from the schematic with estimated wire loads, simulated in ngspice by ``signoff run signoff/lna.toml`` at the five corners (tt, slow_cold, slow_hot, fast_cold and fast_hot), and the bench and row that printed it are named beside it. The findings also led to sign-off rows of the project's own (ic1, vce1, vce2, s22, iref_wake, iref_pdown, supply_q, iip3_transistor and im3_slope), which sit beside the rows of the specification.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R1
     - At slow_cold a series sg13_hv_nmos between IREF and NREF cannot pass the 100 uA reference, and Ic1 collapses.
     - serious
     - There is no series switch. S2 (sg13_hv_nmos, w=2u l=0.45u) in ``lna_bias`` shunts the mirror node to VSS when EN is low.
     - sparam, row ic1 (2.9 to 3.9 mA), and wake at every corner. Ic1 is 3.42 mA at tt, 3.39 mA at slow_cold and 3.22 mA at slow_hot.
   * - R2
     - An ideal bench reference lifts IREF above VCC until a starved switch conducts, which hides R1 and charges an open node at power-down.
     - serious
     - The bench reference (``rig_reference``) is an sg13_hv_pmos mirror from VCC whose sink follows EN with 10 ns edges.
     - wake and pdown at every corner, rows iref_wake and iref_pdown (at most 1.2 V). The worst ``v_iref_max_v`` is 0.856 V at slow_cold.
   * - R3
     - An IIP3 of -6 dBm needs X_CT near 40 ohm, where NF reaches 3.5 dB at slow_hot.
     - serious
     - Q1 is 4 x npn13G2 Nx=9 at 3.4 mA. Cex is a 15.4 um square MIM (about 358 fF) against Cin near 190 fF, which puts X_CT near 50 ohm for the -9 dBm budget.
     - twotone at every corner, rows iip3_transistor and im3_slope (also ``make iip3-transistor``). IIP3 on the transistors is +1.8 dBm at tt and -1.8 dBm at worst (slow_hot), with the third-order slope between 2.81 and 2.95. The iip3 row itself is pending with the model.
   * - R4
     - With a plain mirror, Ic1 moves from -21 % to +15 % of tt as beta changes over the corners.
     - serious
     - Qref (npn13G2 Nx=1, N = 36) takes its base through 36 Rfeed (rppd 0.5u x 139.5u) and its emitter through 36 times Le's DC resistance (rppd 10u x 1.35u, about 42 ohm).
     - sparam, row ic1. Ic1 spans 3.22 to 3.49 mA over the corners, within 6 % of tt.
   * - R5
     - Rfeed at BASE sees Lb's reactance as well as the source and costs up to 0.27 dB of NF.
     - minor
     - Rfeed (rppd 1u x 7.4u, about 1.97 kohm) lands at LBIN.
     - noise, row nf.
   * - R6
     - The noise bench adds the 50 ohm load's own noise. NF then reads high, and the attenuator test would read 3 dB high.
     - minor
     - Source and load are noiseless in the noise bench (``noisy=0``), and ``meas`` refers the output noise to 4 k 290 Rs abs(H)^2.
     - The matched-attenuator known-answer test in ``tests/test_meas_noise.py`` at 27 C and 85 C.
   * - R7
     - Cin named both Q1's input capacitance and the input DC block, which would have made Le 2.5 times too small.
     - minor
     - The DC blocks are Cbin and Cbout, and Cin means Q1's input capacitance only.
     - sparam, row s11. The worst S11 is -18.1 dB at slow_hot.
   * - R8
     - A resistance set per section for Q = 10 gives the coupled whole coil a Q near 14.
     - minor
     - ``lna_coil_tap`` sets the series resistance on the whole coil (L1 + L2 + 2M) for Q = 10.
     - ``tests/test_coils.py`` reads the coils of ``lna`` and checks each one's inductance and Q at 5.8 GHz, the tapped coil end to end.
   * - R9
     - A Vce1 floor of 0.35 V lies below the npn13G2 card's valid range, and in power-down Q2 holds the whole VCC.
     - minor
     - The divider sits near 0.81 of VCC (Rtop rppd 1u x 8.4u, Rbot 1u x 37.7u). Rbot holds Q2's base low when S3 is open.
     - sparam, row vce1 (at least 0.45 V), with 0.494 V at slow_cold. The pdown bench covers power-down.
   * - R10
     - The NF line items under-counted Lb and left out about 0.8 dB at slow_hot, though the total fit.
     - minor
     - The budget reads about 2.0 dB at tt and 2.8 dB at slow_hot.
     - noise, row nf. NF is 1.61 dB at tt and 2.33 dB at slow_hot, the worst corner.
   * - R11
     - Slew and tail add, and with the plan's allowances the wake-up reached 290 to 330 ns against the 300 ns stretch.
     - minor
     - Under 6 pF is charged at 0.8 V in about 50 ns, and the tail time constant at BASE is at most 20 ns.
     - wake, row wake_stretch with 63 ns at tt. Ic1 settles in 72.5 ns at worst (slow_cold, row wake_ic).
   * - R12
     - The 1 nH bond wire against Cdd can resonate with a Q over 100, narrower than a 400-point log grid.
     - minor
     - Cdd (80 um square MIM) has a damping branch of a 120 um square MIM in series with a wide rppd. The stab bench uses 1000 log points (``sp dec 625`` from 0.5 to 20 GHz).
     - supply, row supply_q (at most 5). The Q is at most 1.22 over the corners.
   * - R13
     - A 5.8 GHz tone from time zero makes func take 5 to 9 minutes a corner.
     - minor
     - The func tone ramps on from 0.9 us, and func now takes about 13 s a corner.
     - CI's wall time, reported with each landing.
   * - R14
     - ngspice applies a resistor's ``temp=`` wrongly in .noise. A source held at 290 K that way reads as 317 K.
     - serious
     - The fix of R6. No resistor carries ``temp=``.
     - The attenuator known-answer test at 27 C and 85 C.
   * - R15
     - Read as Vout/Vemf, the func gain sits 6.02 dB below S21, so a working amplifier could fail func_tt.
     - serious
     - ``gain_db`` is the transducer gain 20 log10(2 abs(Vout)/abs(Vemf)) into the 50 ohm load.
     - func, row func_tt (14.3 dB at tt). In ``test_tone_on_through_line`` (``tests/test_meas_cli.py``) a matched through line reads 0 dB.
   * - R16
     - An ideal ground return hides inductance shared by Le and the ports, and a subcircuit port named GND is silently node 0.
     - serious
     - The ground port is VSS, and benches return it through 50 pH (``rig_ground``). A 5 ohm rppd in series with Cm damps the L1-Cm resonance near 8 GHz.
     - sparam, row s11, and stab, row k (least K 1.26 at fast_cold). ``make ground`` reruns both at 100 pH and records the figures in doc/runs/ground_100ph.txt. K falls to 0.43 at fast_cold there (the ground-return note in doc/notes).
   * - R17
     - The tapped coil swings the collector above VCC, and at -30 dBm in Vce2 reached 1.65 V.
     - minor
     - The func tone is -40 dBm, and func prints ``vce2_max_v``.
     - func, row vce2 (at most 1.6 V). The worst is 1.27 V at fast_cold.
   * - R18
     - Two-tone IIP3 fell from -1.2 to -11.7 dBm as the tones rose from -35 to -20 dBm, because the collector clips.
     - serious
     - The twotone bench runs tones of -35 dBm, then 6 dB more, and the meas twotone command prints the third-order slope beside IIP3. The model's fit comes with the model.
     - twotone at every corner (slope 2.81 to 2.95). pending: model, for the fit on the small-signal part of the compression curve.
   * - R19
     - Le's Q resistance carries Ic1 at DC, and a mirror that leaves its drop of about 6 mV out runs Ic1 low.
     - minor
     - The coils keep their Q resistance at DC, and Qref's emitter resistor carries 36 times Le's.
     - sparam, ``ic1_ma`` (row ic1).
   * - R20
     - The thesis's tapped-coil equations assume lossless, uncoupled sections, and a match set at k = 0 lost 2 dB at k = 0.4.
     - minor
     - The output match is set in simulation with k = 0.5 and the coil loss (L1 0.591 nH, L2 0.382 nH).
     - sparam, rows s21 and s22.
   * - R21
     - A 4 um S3 dropped 0.24 V and left Vce1 at 0.28 V at tt.
     - minor
     - S3 is sg13_hv_pmos w=40u l=0.45u ng=8, which drops 34 mV at tt with 0.14 mA through the divider.
     - sparam, row vce1 at slow_cold.

Cases from a second reading of the plan
---------------------------------------

A second reading of the plan found two more cases. Nothing was simulated to find them.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - S1
     - Second-order products fed back through Le, its resistance and the base feed make the third-order term complex, so a model fitted to gain compression alone reads IIP3 about 3 dB high at tt and can miss it entirely near slow_hot.
     - serious
     - Not built yet. The model must fit gain and phase of the fundamental from the same single-tone run, with a cubic conductance and a cubic charge, and be checked against transistor two-tone runs at all five corners.
     - pending: model and model-iip3-quadrature. The transistor two-tone runs it must be checked against already run at all five corners (twotone bench).
   * - S2
     - The plan let the collector load sit below the conjugate value, so an S22 near -4.3 dB could ship unnoticed.
     - serious
     - The output coil is retapped for a conjugate 50 ohm match (S22 of -22.4 dB at tt), and the collector load is set by the coil's own Q.
     - sparam, row s22 (at most -10 dB in band at every corner). The worst is -11.1 dB at fast_hot.

The ground return
-----------------

R16 mattered more than we expected. In the first cut of the schematic, the load current returning through the 50 pH ground coupled the output back to the input, and the stab bench read a Rollett K of 0.64 near 8.3 GHz. The culprit was the series resonance of L1 with Cm near 8 GHz. A 5 ohm rppd in series with Cm (in ``lna_core``) damps it, and the least K is now 1.26 at fast_cold. Keep that resistor if Cm is ever resized.

What is covered now
-------------------

The sign-off run and the pytest suite cover every finding above, except the model's side of R3, R18 and S1, which waits for the Verilog-A model. Every figure is from the schematic. The drawn core and its extracted capacitance come with the layout, and the rows will be judged again then.
