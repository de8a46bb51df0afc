Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who got only the specification and the plan. Their findings (R1 to R21) were folded into the plan and then into the circuits, and no requirement was eased. The tables below give, for each finding, the fix as built and what covers it now. Every figure of the circuit quoted in the first two tables comes from the first cut's schematic with estimated wire loads, simulated in ngspice by ``signoff run signoff/lna.toml`` at the five corners (tt, slow_cold, slow_hot, fast_cold and fast_hot), and the bench and row that printed it are named beside it. The same rows on the extracted core are in doc/results.md. The findings also led to sign-off rows of the project's own (ic1, vce1, vce2, s22, iref_wake, iref_pdown, supply_q, iip3_transistor, im3_slope, k_ground, vce2_wake and vce2_pdown), which sit beside the rows of the specification.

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
     - twotone at every corner, rows iip3_transistor and im3_slope (also ``make iip3-transistor``). IIP3 on the transistors is +2.2 dBm at tt and -0.9 dBm at worst (slow_hot), with the third-order slope between 2.9 and 3.0. The model's IIP3 (row iip3) is -0.6 dBm at worst.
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
     - The twotone bench runs tones of -35 dBm, then 6 dB more, and the meas twotone command prints the third-order slope beside IIP3. The model's compression run takes its coefficients at -40, -30 and -20 dBm, where the gain moves by less than 0.1 dB, and fails unless the compression grows as a cubic.
     - twotone at every corner (slope 2.9 to 3.0), and the model bench's growth check (9.9 to 10.2 dB for 10.4 dB expected).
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
     - The model fits gain and phase of the fundamental from single-tone runs at three levels, each as a cubic conductance and a cubic charge, in a fast part and a slow part that follows the envelope through VCAS's time constant (R34).
     - Row iip3_model, the model's two-tone IIP3 against the transistors' at every corner (within 0.4 dB).
   * - S2
     - The plan let the collector load sit below the conjugate value, so an S22 near -4.3 dB could ship unnoticed.
     - serious
     - The output coil is retapped for a conjugate 50 ohm match (S22 of -22.4 dB at tt), and the collector load is set by the coil's own Q.
     - sparam, row s22 (at most -10 dB in band at every corner). The worst is -11.1 dB at fast_hot.

The ground return
-----------------

R16 mattered more than we expected. In the first cut of the schematic, the load current returning through the 50 pH ground coupled the output back to the input, and the stab bench read a Rollett K of 0.64 near 8.3 GHz. The culprit was the series resonance of L1 with Cm near 8 GHz. A 5 ohm rppd in series with Cm (in ``lna_core``) damps it, and the least K is now 1.26 at fast_cold. Keep that resistor if Cm is ever resized.

Review of the first cut
-----------------------

The first cut, with every row met on the schematic, was reviewed as built by reviewers with no part in it, who ran short simulations on copies of the project, and a further reading reviewed the change it brought to the plan. Their findings (R22 to R29, C1 to C3) were fixed in the circuit, the benches and the drawn core. Figures in this table come from the extracted core with the lumped coils, printed by ``signoff run signoff/lna.toml`` at the five corners unless a recorded run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R22
     - With one ground for Le, the tank, the decoupling and the ports, the least K crossed 1 at about 59 pH of ground return at fast_cold and fell to 0.43 at 100 pH.
     - serious
     - Two grounds. VSS keeps Le, the bias blocks and every substrate tie. VSSO takes Cm with Rcm and Cdd with its damping, and taps no substrate. ``rig_ground`` returns each through its own ``lground`` (50 pH), coupled by ``kground`` (0.3), and both through ``lshared`` (10 pH).
     - stab, own row k_ground (K above 1 with 100 pH a ground, k = 0.3 and 25 pH shared). The least K there is 1.75 at fast_cold. ``make ground`` records sparam and stab from 50 to 150 pH in doc/runs/ground_returns.txt. The planted fault le_to_vsso (Le returned to VSSO) fails k_ground.
   * - C1
     - Parallel down-bonds 150 um apart couple by about 0.3, and the mutual inductance acts as shared inductance, so a row with uncoupled bonds could pass while a package oscillates.
     - serious
     - The fix of R22, with the coupling and the paddle's shared inductance in every bench.
     - stab, row k_ground.
   * - E1
     - Found on the extracted core. The Metal5 bottom plates of the decoupling couple VSSO to VSS through the substrate by about 230 fF, which resonates with the two bonds near 20 GHz. The least K at 100 pH fell to 0.50 at fast_cold, with abs(delta) at 1.05.
     - serious
     - A snubber across the grounds, Rgnd (rppd, about 25 ohm) with Cgnd (MIM, about 1 pF), drawn beside Ccas. It keeps the grounds apart at DC and moves no figure at 5.8 GHz by more than 0.05 dB (the ground-resonance note in doc/notes).
     - stab, rows k and k_ground on the extracted core.
   * - R23
     - Cdd (80 um square) and Cdamp (120 um square) exceed MIM.g, 5625 um2 in one MIM device.
     - serious
     - Cdd is four 40 um squares and Cdamp four 60 um squares, each its own instance.
     - DRC of the drawn core in ``signoff run signoff/lna_core.toml`` (zero errors).
   * - R24
     - In sleep Q2 holds the whole supply (1.915 V at fast_cold, against the card's vce_max of 1.6 V), which is safe only while its emitter carries no current.
     - serious
     - The wake and pdown benches print the largest Vce2 while the output coil, which carries Q2's collector current, carries more than 1 % of its active current. Q1 turns off and on well inside Q2's own transition, so no change of order was needed.
     - Own rows vce2_wake and vce2_pdown (at most 1.6 V). The worst is 1.22 V waking (fast_cold) and 1.29 V going to sleep (slow_cold).
   * - R25
     - Qref's emitter resistor copied 36 times Le's 5.8 GHz loss, but a drawn coil's DC resistance is lower, so Ic1 would run about 11 % high in silicon.
     - minor
     - Each coil model has a DC resistance of its own (Le 0.35 ohm, Lb 2.5 ohm, the output coil 1.5 ohm, from top-metal coils of about 10 mohm a square) and an R-L section that adds the rest of the loss at 5.8 GHz, so Q there is unchanged. Qref's emitter resistor is 36 times 0.35 ohm (rppd 20 by 0.7 um). With less emitter degeneration the mirror shows more of the devices' mismatch.
     - ``tests/test_coils.py`` checks each coil's inductance and Q at 5.8 GHz and its DC resistance. Rows ic1 (3.21 to 3.52 mA) and power_mismatch (8.19 mW at worst over 10 seeds). On the same core and seeds the former 42 ohm resistor and coil model gave 8.07 mW (R33).
   * - R26, C2
     - 30 fF more on COLL moves the output tank by about 170 MHz, and the tank's current also flows through the die's VSSO metal, an inductance that capacitance-only extraction can't see.
     - serious
     - Cm, Rcm and the Cdd array share one Metal5 VSSO plate at the COLL and VCC pins, and the layout script prints that return path's inductance from the drawn geometry (5.2 pH). Cm was retuned on the extracted core, with that inductance, to a 17.0 um square, which balances S22 between slow_hot and fast_cold.
     - Row s22 (worst -10.8 dB at fast_cold). ``make tank-return`` records the tank bench at slow_hot in doc/runs/tank_return.txt. The 5.2 pH return moves S22 from -11.0 to -10.9 dB, but 30 fF more on COLL takes it to -7.8 dB, so the tank has little room for unextracted capacitance at slow_hot.
   * - R27
     - The bench reference's 10 Mohm pull-up leaves a tail of about 0.8 us, so the mean over 4 to 5 us read 4.5 % high.
     - minor
     - The pdown bench runs 10 us and averages the last microsecond, 8 us after EN falls.
     - pdown, row pdown (0.51 nA at fast_hot).
   * - R28
     - Runs away from 27 C print "The temperature limiting function received NaN", and the rppd model warns "vmax exceeded".
     - minor
     - Both come from operating points whose first Newton attempt diverges before gmin stepping finds the point. With nodesets that make the first attempt converge, no figure moves in its first four digits, so nothing was changed.
     - The simulator-warnings note in doc/notes, with the runs.
   * - R29
     - The twotone comment called 100 ns ten beat periods, the stab sweep ended at 19.98 GHz, and Q2's peak Vce at the receiver's largest input (-30 dBm) was never run.
     - minor
     - The comment says one period of the 10 MHz spacing, and the stab sweep ends at 20.05 GHz. A func bench with a -30 dBm tone gives Vce2 of 1.36 V at worst (fast_cold).
     - stab, rows k and delta. ``make datasheet-runs`` (doc/runs/func_max.txt).
   * - C3
     - A compression fit at -35 dBm measures integration error, not the circuit.
     - serious
     - The model's compression run holds a 2 ps step at -40, -30 and -20 dBm, refers each level to the lowest and fails unless the compression grows by the cubic's 10.4 dB from -30 to -20 dBm within 1 dB. Newton's vntol is tightened to 10 nV there and in the twotone bench (R36).
     - The model bench at every corner, and tests/test_model_fit.py (a known cubic read back within 1 %, a complex term in both parts, garbled runs that must fail).

Review of the change
--------------------

The change above (two grounds, the snubber, the coils' DC resistance, Cm retuned, the Vce2 rows) was reviewed by a reviewer with no part in it, who ran short simulations on a copy of the extracted core. It found no serious fault. It confirmed that the snubber is needed (K of 0.49 at 100 pH without it), that K stays above 1 from 0.1 to 100 GHz at 50 and 100 pH, that the coil current matches Q2's collector current within 7.2 uA through both transitions, and that the planted fault le_to_vsso still fails k_ground (0.79 at fast_cold). Figures below are from its runs.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R30
     - S22 and S11 depend on the package far more than K does, because Q1's signal current returns on VSS and the tank's on VSSO, so the loop between the grounds sits in the output path. With 100 pH each, no coupling and 25 pH shared, S22 is -8.8 dB at fast_cold. With VSS at 150 pH and VSSO at 50 pH, S22 is -9.6 dB and S11 -9.8 dB. With 150 pH each and no coupling, S11 is -7.8 dB. K stays above 1.05 in every case.
     - minor, serious for a package with uncoupled ground bonds
     - No change to the circuit. The package limits must come from S11 and S22, not from K, and the datasheet states them.
     - ``make ground`` records sparam and stab at 50 to 150 pH with coupling 0 and 0.3 (doc/runs/ground_returns.txt). The datasheet sets the package limits from it.
   * - R31
     - The first retune of Cm left out the drawn VSSO return (5.2 pH), which moved S22 at slow_hot from -10.8 to -10.5 dB, and the tank has about 15 fF of room on COLL before S22 crosses -10 dB.
     - minor
     - Cm re-centred to a 17.0 um square with the return included.
     - Row s22, and the tank bench in ``make tank-return``, where 30 fF more on COLL still fails (-7.8 dB at slow_hot).
   * - R32
     - About 5 ns after EN rises, VCAS is up while MID is still low, and Q2 charges MID through its own emitter. At fast_hot it carries about 11 uA (0.3 % of its active current) at up to 1.62 V, and 1.68 V at 0.1 %. The rows hold at 1 %.
     - minor
     - No change. The excursion lasts a few nanoseconds at microamps. The datasheet states it.
     - Row vce2_wake at 1 % (1.22 V at worst). The datasheet states it.
   * - R33
     - The mirror's mismatch exceeds the plan's budget. Over 30 seeds at tt the sigma of Ic1 is 11.0 % (2.97 to 4.34 mA), against the plan's 7 %. Over 30 seeds the worst active power is 8.25 mW, and S21 at slow_hot falls to 11.43 dB. The coils' DC resistance added little (8.07 to 8.19 mW at worst over 10 seeds).
     - minor
     - No change yet. The rows hold over their 10 seeds at tt.
     - Rows s21_mismatch and power_mismatch.
   * - R34
     - A model whose third-order term comes from the steady state of the compression run alone reads IIP3 4.1 dB high at tt (+6.2 against +2.1 dBm). The transistors have memory at baseband: with tones 10, 40 and 100 MHz apart their IIP3 is +2.2, -0.7 and -1.3 dBm, because VCAS (4.8 ns) carries the square of the signal back to Q1, and in the steady state this slow term nearly cancels the fast one at tt.
     - serious for the model
     - The model fits a fast and a slow third-order term, and the slow term's time constant, from short windows after the tone is stepped on (doc/notes/model-memory.md).
     - Row iip3_model at every corner.
   * - R35
     - With EN rising over 1 us while the reference is already on, Q2 conducts at 1.66 V at slow_hot (1.70 V with 3 us), because S2 releases the mirror before S3 has raised VCAS.
     - minor, serious for a slow EN driver
     - No change to the circuit. The datasheet limited EN's rise time to 300 ns (1.22 V at slow_hot), or the reference had to come on after EN (doc/notes/en-slow-edge.md). Since the mirror was resized (R38) the 1 us edge gives 1.46 V, and the limit is 1 us.
     - ``make sequence`` (doc/runs/sequence.txt), which records the failure.
   * - R36
     - Two measurement faults: Newton's default vntol (1 uV) reads as 0.0006 dB of compression at -40 dBm and sets a floor under the two-tone products, and meas/tone.py interpolated across a point that ngspice wrote 3 attoseconds after a run's last one, which read the model's IIP3 at fast_cold as -31.7 dBm.
     - serious for the figures
     - vntol is 10 nV in the compression and twotone decks, and meas/tone.py drops points closer than a thousandth of the typical step.
     - tests/test_meas_tone.py (a record with such a point); the growth check of C3.
   * - R37
     - The model's transients stalled with "timestep too small" at the EN edge, at the reference's turn-on and at a run's last point, at two or three corners a run, with and without the planted fault: a charge term of gm and of the cube that grows without bound with frequency, a single series R and C for the decoupling that left the VCC bond ringing with a Q near 13, state nodes of 1 S whose d/dt dwarfed the circuit at attosecond steps, and the model's restart after alterparam and reset.
     - serious for the model bench, whose rows then have no figure
     - gm's phase and the cubic charge pass a pole, the decoupling is fitted as Cdd beside its damping branch from 1 to 5.8 GHz, the state nodes are scaled to 1 uS, and each level is a run of its own (doc/notes/model-memory.md).
     - The model bench at every corner, with and without the planted fault on Q1 (q1_two_emitters, which replaced q1_instance_short when Q1 became twelve instances).

Crossings
---------

``make crossings`` runs sparam, stab, noise, wake and pdown once at six crossings of the specification's ranges: slow transistors at -20 C and at 85 C with bcs passives, fast transistors and passives at 85 C and 1.71 V, ss MOS with bcs HBT, ff MOS with wcs HBT, and fast transistors with wcs passives at -20 C. The record is doc/runs/crossings.txt.

Review of the drawn core, the model and the datasheet
-----------------------------------------------------

The drawn core with its model and datasheet was reviewed as built by two reviewers with no part in it, who ran short simulations on copies of the project, and a 30-seed mismatch run was made on the extracted core. A further reading reviewed the plan of the bypass gain step (BP1 to BP5 below). The fixes are in the circuit, the benches and the make targets. Figures in this table come from the extracted core with the lumped coils, from ``signoff sim signoff/lna.toml`` or ``signoff run signoff/lna.toml`` at the named corners, unless a recorded run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R38
     - Over 30 seeds Ic1's sigma is 10.7 % of its mean at tt and 7.9 % at slow_hot, and Ic1 spans 2.98 to 4.32 mA at tt, outside its window. The kit draws one area factor per npn13G2 instance, so Qref's single instance set most of it (80.6 % of the variance on the schematic, each Q1 instance 4.7 %, the resistors under 0.1 %).
     - serious
     - Q1 is twelve instances of Nx=3 and Qref eight of Nx=1, interleaved in one common-centroid array. A 1:1 nmos mirror turns IREF round and a 4:31 pmos mirror multiplies it by 7.75 to feed Qref (doc/notes/mirror-power.md). Ic1's sigma is now 2.5 % of its mean at tt and 2.0 % at slow_hot over the rows' 30 seeds, with 3.22 to 3.59 mA at tt. Five sets of 30 seeds at tt give 2.4 to 4.1 %, and 3.3 % over all 150, with Ic1 from 3.10 to 3.72 mA. Qref's instances now carry 54 % of the variance and Q1's 36 %. Raising Ic1 further took it out of its window over mismatch (doc/notes/ic1-raise.md).
     - ``make mismatch-shares`` (doc/runs/mismatch_shares.txt, and doc/runs/mismatch_shares_before_resize.txt for the core before the resize); rows ic1_mismatch (30 seeds at tt), ic1_sigma (stretch, at most 5 %), s21_mismatch_slow_hot (10 seeds) and power_mismatch.
   * - R39
     - With the reference on, a 1 us EN edge runs Q2 at 1.66 V while it conducts at slow_hot, and the fix was a datasheet limit on EN's edge.
     - serious
     - EN and BYP reach the core through Schmitt triggers in lna_mode, so the core's own enable (AMPEN) switches in under 0.5 ns whatever EN's slope. With 10 us edges on EN and on BYP the largest Vce2 while Q2 conducts is 1.31 V, at slow_cold.
     - ``make slow-edges`` (doc/runs/slow_edges.txt, five corners), ``make mode`` (doc/runs/mode.txt), and ``make sequence``, case seq_en_slow.
   * - R40
     - A 20 ns EN pulse in sleep charges MID to about 0.4 V and leaves it there, so the next wake-up starts from another state.
     - minor
     - No change to the circuit. The case is a bench of its own. MID is at 0.19 to 0.41 V before the wake-up, which settles within 55 ns at every corner.
     - ``make sequence``, case seq_sleep_glitch (a 20 ns pulse, then a wake-up 1 us later), which prints MID before the wake-up, the settling and Vce2 while Q2 conducts.
   * - R41
     - With 100 pH on each ground coupled by 0.5 and 25 pH shared, K falls to 1.18 at fast_cold, while the README said K stays above 1.2 throughout.
     - minor
     - ``make ground`` runs couplings of 0, 0.3 and 0.5, and the README and datasheet give K with the coupling at which it was run. On the resized core K is 0.94 at fast_cold with 100 pH coupled by 0.5, and S22 -9.7 dB with 100 pH coupled by 0.3, so the datasheet limits each ground to 50 pH for any coupling up to 0.5 (doc/notes/ground-bonds-after-resize.md).
     - ``make ground`` (doc/runs/ground_returns.txt).
   * - R42
     - The model's NF read 0.02 to 0.05 dB high, and the datasheet's reason had the wrong sign.
     - minor
     - The thermal noise of Cbin's series resistance reaches RFIN and LBIN as equal and opposite currents, and the model had put all of LBIN's noise to VSS with no correlation. The model fixture now measures seven ports' noise with every correlation, and the model carries that matrix (doc/notes/model-noise.md). The model now reads within 0.003 dB.
     - The model bench at every corner, which prints the model's NF beside the transistors'.
   * - R43
     - The model can't be used from the documents: no card, no port order, no loading, no coil names, and the table's conditions leave out the bonds.
     - minor
     - ``make model-card CORNER=tt`` writes the card under build/model/, model/example.sp is a short deck that uses it, and the datasheet gives the ports, the loading and the coils. The electrical table names the benches' bonds, and ``make bonds`` shows what they are worth.
     - ``make model-example`` (doc/runs/model_example.txt) and ``make bonds`` (doc/runs/bonds.txt).
   * - R44
     - The sparam bench printed nf_sp_db at the circuit's temperature, unlabelled.
     - minor
     - Dropped, with nfmin_db. The noise bench gives NF referred to 290 K.
     - benches/sparam.sp.
   * - R45
     - IIP3's dependence on the tones' spacing rested on unrecorded runs.
     - minor
     - ``make linearity`` records the transistors' two-tone IIP3 with the tones 10, 40 and 100 MHz apart at tt and slow_hot.
     - ``make iip3-spacing`` (doc/runs/iip3_spacing.txt).
   * - R46
     - On a clean clone ``make sim`` ran the benches before the core's GDS existed, so every row failed.
     - serious
     - Every make target that simulates builds the layout first.
     - ``make sim`` on a clean clone with an empty HOME, after the README's install line, which built the layout, ran the benches at tt and printed every row met in about 10 minutes.
   * - R47
     - The coils' loss didn't follow temperature, so slow_hot read optimistic. With the aluminium's coefficient S21 at slow_hot fell from 11.94 to 11.50 dB and NF rose from 2.46 to 2.59 dB, and the output tank sat off centre.
     - serious
     - The coils carry 3.53e-3/K on their DC resistance and its square root on the skin-effect section, R and L alike (doc/notes/coil-temperature.md). The tap moved towards the collector (0.496 and 0.470 nH), Cm was set so that the output's best match lies at 5.500 GHz at slow_hot and 6.075 GHz at fast_cold, either side of the band's centre, and Cex shrank to 13.6 um (K near 0.45). S21 at slow_hot is now 12.55 dB, NF 2.27 dB, and the worst S22 -11.1 dB.
     - tests/test_coils.py (DC and 5.8 GHz loss at 85 C and -20 C); every row at every corner with the coefficient in; row s21_mismatch_slow_hot.
   * - R48
     - CI took 4064 s on a clean clone with an empty HOME against the specification's 30 minutes: the model bench took about 17 minutes a corner, its fault reran it at every corner for one figure, and the transistors' two-tone ran four times a corner, each 0.6 us with a 2 ps step limit of which 0.4 us only woke the core.
     - serious
     - The fault on Q1's emitters is aimed at a short bench, model_fit, which fits the model's linear part and reads Ic1. The transistors' two-tone runs once a corner, in the model bench, and both IIP3 rows read it. The two-tone decks start from the operating point, the tones ramp on over 50 ns, and the 2 ps steps cover 0.25 us. The bypass's tone decks use ngspice's default tolerances, and its faults are aimed at sparam and byp_idd. Every changed bench's figures before and after are in doc/runs/ci_bench_changes.txt. CI on a clean clone with an empty HOME took 1311 s and then 1356 s with the bypass in: the spec check of lna 1220 and 1258 s, its four faults 33 and 35 s, the pytest suite 43 and 47 s.
     - .ci/run, which prints its wall time.
   * - R49
     - The resized core gave up margin on heavier ground bonds (K 0.94 at fast_cold with 100 pH coupled by 0.5), and the bypass path changes the output's resonance.
     - serious
     - ``make ground`` runs in gain mode and in bypass. At 50 pH on each ground, coupled by 0 to 0.5 with 25 pH shared, gain mode keeps K at 1.49 or more (k = 0.5, fast_cold), S22 at -11.0 dB or better and S11 at -11.3 dB or better (both uncoupled, fast_cold), and bypass keeps K at 1.10 (fast_cold; the path is passive) and S22 at -10.7 dB or better (fast_hot) at every inductance run. At 100 pH gain mode's S11 reaches -8.4 dB and S22 -8.9 dB with the bonds uncoupled, and K falls to 0.97 with them coupled by 0.5, so the limit of 50 pH a ground stands.
     - ``make ground`` (doc/runs/ground_returns.txt); row k_ground at every corner.
   * - R50
     - The mirror's current is a fifth of the bias: the active power rose from 6.60 to 8.12 mW at tt.
     - minor
     - No change. The power row holds (8.12 mW at tt, 8.51 mW at worst over 10 seeds, against 10 mW).
     - Rows power and power_mismatch.
   * - R51
     - The model's documents left a user guessing the pads' return, the sign of the bonds' coupling and the noise method, and gave ``make model-card`` as a few minutes where it took 18; ``make sim`` took 15 minutes on one core and its "every bench at tt" left out the model bench.
     - minor
     - The datasheet states that the pads return to VSS, the coupling's sign convention (k = +0.3 with both bonds written towards the paddle) and the noise method, and gives the card's run time, about 20 minutes (1204 s at tt in ``make model-example``). ``make sim`` runs every bench of signoff/lna.toml at tt but the model bench, on JOBS cores, and the README says so and names ``make model-card`` for the model bench; on a clean clone it took 301 s with JOBS=4 (1158 s with the model bench in). model/example.sp takes the BYP port and the kit's libraries for the switches.
     - The datasheet (Using the model); ``make sim``; tests/test_model_example.py, which checks the example against the benches' fixture, its includes and lna's ports.
The bypass plan's findings, BP1 to BP9, with the fix as built and what covers it. The bypass's cells, lna_mode and lna_bypass, are schematics with estimated wire loads beside the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - BP1
     - Switches at COLL can't detune the output tank: Cbout and L2 are series-resonant from RFOUT to VCC near 5.83 GHz.
     - serious
     - A 600 um series switch on the gain path's output parts the sleeping tank from RFOUT in bypass. Matching with the tank in the path could not bring bypass S22 above -7.6 dB at the worst corner (doc/notes/bypass-output.md). Bypass S21 is -5.47 dB at worst (slow_hot), S22 -10.71 dB (fast_hot).
     - Rows byp_s21, byp_s11 and byp_s22 at every corner.
   * - BP2
     - The input detune switch on Q1's base costs gain mode 0.25 to 0.7 dB of S21 and 0.1 to 0.3 dB of NF.
     - serious
     - A 150 um switch across BASE and EMIT (31 fF off), with Cex shrunk from 13.6 to 12.8 um, and the tank retuned (Cm 15.4 um, L1 0.57 nH). S21 over 10 seeds at slow_hot is 12.19 dB at worst, and NF at tt 1.67 dB against the stretch row's 1.70 dB.
     - Rows s21_mismatch_slow_hot and nf_byp_stretch; ``make bypass-costs`` (doc/runs/bypass_costs.txt).
   * - BP3
     - Ic1's mismatch is set by instance count, not device size.
     - serious
     - Built, see R38.
     - ``make mismatch-shares``; rows ic1_mismatch and ic1_sigma.
   * - BP4
     - The bypass rows can't be read on the gain-mode decks.
     - serious
     - sparam, stab and noise take a parameter byp for BYP's level. The bypass's two tones (-15 and -5 dBm a tone), its supply current (EN and BYP high, the reference off) and BYP's edges have decks of their own.
     - Rows byp_iip3, byp_im3_slope, byp_idd, byp_wake_ic, byp_wake_vcas, byp_vce2, byp_settle, byp_peak_rise and byp_peak_fall at every corner they name.
   * - BP5
     - A strong signal in gain mode overstresses Q2 before BYP is raised.
     - serious
     - No protection is added. With a tone held 2 us in gain mode before BYP rises, Vce2 while Q2 conducts passes 1.6 V from about -22.5 dBm at fast_cold (1.71 V at -20 dBm, 2.95 V at -10 dBm), and BYP's edge adds at most 0.03 V to the hold. The datasheet rates the gain mode's input at -23 dBm for any time and gives no time-limited rating above it; -5 and 0 dBm did not finish.
     - ``make overload`` (doc/runs/overload.txt).
   * - BP6
     - A tone through BYP's edges at 2 ps steps would take CI past 30 minutes, and a tone puts 7 to 11 % of Ic1 on Le's current.
     - serious
     - The settling rows come from byp_edges with no tone. The tone rows come from byp_tone, a -30 dBm tone through one edge from that mode's operating point, 0.35 us with an 8.6 ps step limit and ngspice's default tolerances.
     - Rows byp_wake_ic, byp_wake_vcas, byp_vce2, byp_settle, byp_peak_rise and byp_peak_fall; CI's wall time.
   * - BP7
     - The plan's own DC blocks settle too slowly for the 200 ns row.
     - serious
     - Blocks of 2.9 pF (44 um). RIN stays 10 kohm for NF, and RMID, RSH and ROUT are 4 kohm, because the shunt block swings by twice VCC when the path closes (doc/notes/bypass-settling.md). The path settles in 146.2 ns at worst (slow_hot).
     - Row byp_settle at every corner.
   * - BP8
     - A series switch that parts the tank can spend the gain margin.
     - serious
     - The parting switch is 600 um (about 6 ohm at ss and 85 C), above the 530 um named, and the tank was retuned through it. Each element's cost in gain mode at slow_hot is listed in doc/notes/bypass-output.md.
     - Rows s21_mismatch_slow_hot and s22 at every corner; ``make bypass-costs``.
   * - BP9
     - Bypass loss and gain-mode NF pull against each other on the input arm.
     - serious
     - The RFIN arm is 200 um and the detune switch 150 um, sized for NF; the RFOUT arm is 400 um, sized for loss. Their costs are in the same list.
     - Rows nf_byp_stretch and byp_s21; ``make bypass-costs``.

Review of the bypass as built and of the drawing plan
-----------------------------------------------------

The bypass as built was reviewed with lna_mode and lna_bypass as schematics beside the extracted core, on a clean clone with an empty HOME and on copies of the project (R52 to R55), and a further reading reviewed the plan to draw both cells and assemble the macro (DP1 to DP6). Figures in this table come from ``signoff run signoff/lna.toml`` at the five corners with the kit's 2 kV ESD pair in each RF pad, the core and lna_mode extracted and lna_bypass a schematic, unless a recorded run or a note is named.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - DP1
     - With the macro listed in the sign-off, every probe into the core breaks.
     - serious
     - Not built yet. lna.toml lists the leaf cells, now lna_core and lna_mode with their GDS and lna_bypass as a schematic, and lna_macro is not assembled, which signoff/pending lists.
     - signoff/pending; the whole sign-off at five corners.
   * - DP2
     - With the macro listed, the model bench finds no lna_core to fit.
     - serious
     - As DP1. The model bench fits the extracted lna_core, which is a listed leaf.
     - Rows iip3, model_s21, iip3_model and ic1_model at five corners; q1_two_emitters caught.
   * - DP3
     - Extraction grounds the switches' junctions, which the schematic floats.
     - serious
     - Trial switches of 200 and 600 um with 1, 2 and 5 um fingers were extracted. They load each terminal with 0.3 to 0.6 fF per um to VSS where the schematic's device shows at most 14 fF, so 5 um fingers were chosen (least load, least Coff, a fifth of the devices). The detune switch moved into the core with 5 um fingers, and Cex (10.8 um), Lb (2.0 nH) and Rcm were retuned on its extraction. With extracted 5 um switches in lna_bypass, on a copy, bypass S22 reads -3.4 dB and gain-mode S22 -6.0 dB at tt, so the path must be re-matched before lna_bypass is drawn into the sign-off.
     - ``make switch-trials`` (doc/runs/switch_trials.txt); doc/notes/switch-extraction.md; doc/notes/detune-switch-extracted.md; rows s11, s22, byp_s22 and k_ground at five corners.
   * - DP4
     - The extracted switches can take CI past 30 minutes.
     - serious
     - Timed on a copy at tt: with extracted 5 um switches in lna_bypass byp_edges ran 2.2 times and the transistors' two-tone 3.1 times longer than with the schematic's (33 minutes for both levels of the old two-tone bench), and with 1 um fingers the first level did not finish in 30 minutes. The model bench was shortened first (R55). Before lna_bypass is listed, its finger count or the transient decks' steps must come down further.
     - doc/notes/switch-extraction.md; CI's wall time in the closing note.
   * - DP5
     - The 52 kohm holds of lna_mode are bent resistors that could extract too long.
     - minor
     - Drawn as the kit's rppd PCell with b = 7 and l = 24.015 um, stated the same way in ip/lna_mode.spice, and extracted at that value. The break before make is 36.4 ns at least (fast_hot) on the extracted cell alone, and the path settles in 150.6 ns at slow_hot.
     - signoff/lna_mode.toml, row break_before_make at tt, slow_hot and fast_cold; row byp_settle at five corners; ``make mode`` (doc/runs/mode.txt).
   * - DP6
     - The plan called the mode decode three static gates.
     - minor
     - The datasheet describes the Schmitt inputs, the two RC holds and the drivers of the drawn cell.
     - The datasheet (Bypass gain step).
   * - R52
     - The RF pads' ESD leaves bypass S22 with no margin.
     - serious
     - Every bench's pad carries the kit's diodevdd_2kv and diodevss_2kv beside its 80 fF, biased from the rig's VCC and VSS, and so does model/example.sp. The ESD pair took k_ground at fast_cold to 0.920, which the core's retune brought back to 1.052. Bypass S22 is -9.07 dB at worst (slow_hot), so the re-match of the bypass output side is left to the drawn bypass, where the extracted switches dominate it (DP3).
     - Rows s11, s22, byp_s11, byp_s22 and k_ground at five corners; ``make esd`` (doc/runs/esd.txt), both modes with no ESD, the 2 kV and the 4 kV pair.
   * - R53
     - The datasheet gave a stale output coil.
     - minor
     - The datasheet's list of what the chip provides takes every coil value from ip/lna.spice (Lb 2.0 nH, L1 0.57 nH).
     - The list read against ip/lna.spice.
   * - R54
     - Gain mode's input is rated at only -23 dBm.
     - minor
     - No change in this round. The rating stands in the datasheet. It is not yet restated on a drawn macro, since the macro is not assembled.
     - ``make overload`` (doc/runs/overload.txt), on the schematic bypass.
   * - R55
     - The model bench's serial chain sits near the sign-off tool's 30-minute limit a run.
     - serious
     - The transistors' and the model's compression levels run 61 ns (was 150 ns) with the steady gain read from 30 to 60 ns, the two-tone levels run 0.15 us (was 0.25 us) at a 3 ps step limit (was 2 ps) with the tones ramped over 20 ns, and the levels of one kind run two at a time, each ngspice on one thread. The bypass's two-tone bench is scheduled beside the model bench rather than after it. Every printed figure is recorded before and after at tt and slow_hot.
     - doc/runs/model_bench_changes.txt; each bench's longest run and CI's wall time in the closing note.
   * - R56
     - 10 us ramps on EN or BYP miss the 1 us settling rows (1.50 to 1.87 us).
     - serious
     - The datasheet limits EN's and BYP's edges (Operating conditions), EN's from its highest threshold over the crossings.
     - ``make slow-edges``, ``make mode-crossings``.

What is covered now
-------------------

The sign-off runs, the recorded runs and the pytest suite cover every finding above. lna_bypass is not drawn yet and lna_macro is not assembled, which signoff/pending lists. The core and lna_mode are drawn and extracted, every transistor row is judged on the extracted core with the lumped coils, and the model rows on the model fitted to it at the same corner.
