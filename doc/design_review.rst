Design review
=============

Before design, the plan was checked against the specification alone. Concrete cases were
worked from the plan with arithmetic on lumped networks, and no circuit was simulated. A
second check of the plan added four cases. Each finding is listed once below, with what the
design does about it now and the bench, row or test of this project that covers it. Rows named ``t1_loop`` and ``t2_loop`` are
the project's own rows in ``signoff/lna.toml``. Measured figures in rows 1 to 19 are from the
schematic of the first build (the ``signoff run signoff/lna.toml`` of the commit "Aim the T1
polarity fault at the T1 loop row and update the pending list"), except the IREF ends, which
come from ``make iref-ends``. Rows 20 to 24 take theirs from the extracted core, in the
``signoff run`` whose table is in the README. The design has been retuned since the first
build, so its present figures are those of the README.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 36 26

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - C_D of 100 to 175 fF with 1 nH of primaries resonates at 12 to 15 GHz, turns T1
       positive and pulls K below 1.
     - high
     - The primaries are 1.1 nH, over the plan's 0.6 nH, because T2 needs Lp2 = 0.85 nH for
       k2/n2 = 0.32 with a 5.2 nH secondary. The resonance is damped instead: 46 ohm (rppd)
       across Lp2 and 235 ohm across Lload. Without the damping K read 0.58 at 11.3 GHz. K is
       now at least 1.23 and T1's return ratio at its 180 degree crossing at most 0.21.
     - ``stab`` (k, delta), ``loop`` (t1_loop), ``tran`` (ringdown), every corner
   * - 2
     - T2's loop gain is k2/n2 times the peak of i_p/i_M2, 0.69 at 14 GHz.
     - high
     - T2 carries 50 fF between windings, Cb2 (40 pF) puts the Ls2 series resonance at
       0.35 GHz, and the damping of finding 1 flattens i_p. The measured T2 return ratio
       peaks at 0.41 (fast_cold).
     - ``loop`` (t2_loop), ``stab`` at fast_cold
   * - 3
     - Cin placed with Ls1 at 1.575 GHz magnifies the gate voltage and leaves 8 to 11 dB of
       L1 rejection.
     - high
     - Cin is 0.88 pF with Ls1 = 2.04 nH, so the branch resonates above 3 GHz and acts as a
       high-pass at L1. Rejection is 31.6 dB at the worst corner.
     - ``sp`` (notch), every corner
   * - 4
     - With Q = 10 the notch alone gives 9 to 15 dB at the MIM corners.
     - high
     - Lnotch is 4 nH with Q 10 at 1.575 GHz and a cap_cmim. The high-passes supply the rest.
     - ``sp`` (notch), every corner
   * - 5
     - M1 at gm/ID 9 is 265 to 330 um wide, with about 600 fF at G.
     - high
     - M1 runs at gm/ID 7.4 with 108 fingers of 2.18 um (235 um) and 12 mA, Cgg 324 fF from
       the gm/ID table.
     - ``tests/test_sizing.py``, ``sp`` (s11), ``noise`` (nf) at fast_cold and slow_hot
   * - 6
     - Rf = 100 kohm with Cf = 10 pF gives 16 dB at 1 MHz.
     - medium
     - Rf is 408 kohm (rhigh) with Cf = 10 pF, 3.2 us at fast_cold. The psrr testbench holds
       the reference gate from VSS at every corner, so the row measures the filter itself
       (case 2 below).
     - ``psrr``, every corner
   * - 7
     - A 1 us transient judges an unbiased amplifier and a 5 ps step for the whole run takes
       minutes.
     - medium
     - The tran testbench powers up with large steps, checks the operating point against the
       settled supply current within 1%, and runs the kick and the tone in short fine
       transients.
     - ``tran``, ``tests/test_measure_transient.py``
   * - 8
     - One sample 10 ns after the kick misses a slowly growing mode.
     - medium
     - kick_decay_db is the largest envelope from 10 to 40 ns against the peak, with a step of
       3 ps or less, and no value is printed when the envelope does not decay.
     - ``tran`` (ringdown), the ``t1_polarity`` fault, ``tests/test_measure_transient.py``
   * - 9
     - The mixer's current returns through the package ground.
     - medium
     - Port 2 and the mixer sit on the LNA's on-chip VSS.
     - ``sp``, ``stab``, ``noise``, ``tran``
   * - 10
     - Half of M1's current moves S21 by only 2 dB, so a mirror slip can pass.
     - medium
     - The mirror fault halves MB, which doubles M1's current, and must fail the power row.
     - the ``mirror_ratio`` fault

Cases from the second check
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 36 26

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 11
     - The D-node budget of 100 fF and 0.6 nH resonates at 20.5 GHz, not above 25 GHz, and
       shrinking the primaries breaks the match.
     - high
     - Held for the plan. The design takes the case's second remedy: a kit resistor damps D
       (46 ohm across Lp2), because T2 needs more primary inductance than 40 nH fF allows.
       Ls1 is 2.04 nH.
     - ``stab``, ``loop`` (t1_loop), ``tran`` (ringdown), every corner
   * - 12
     - With the reference gate held from VDD the psrr row passes with a bias filter ten times
       too small.
     - medium
     - The psrr testbench holds the reference PMOS's gate from VSS at every corner, and the
       sizing keeps its gm (2.0 mS) below MB's (2.7 mS). The row reads 30.6 dB at worst.
     - ``psrr``, ``tests/test_sizing.py``
   * - 13
     - The testbench's IREF drops at slow_cold and hides the headroom limit.
     - medium
     - Every testbench trims the reference gate at its corner to the nominal IREF (0.44 mA
       since the margin pass), and the post refuses a run whose IREF is more than 1% off.
       IREF's tolerance is stated as 5%. At slow_cold on the extracted core with 0.418 and
       0.462 mA (``make iref-ends`` after the split into two top levels), ``lna`` gives S21 of
       13.86 and 13.98 dB, S11 -9.62 and -9.78 dB, NF 2.06 dB at both, K 1.47 and 1.48 and
       the supply rejection 36.7 and 36.9 dB, and ``lna_gs`` meets every one of its rows at
       both ends (datasheet, Operating conditions).
     - every testbench's op check, ``tests/test_measure_post.py``, ``make iref-ends``
   * - 14
     - The diagram puts Cout outside RFOUT while the port table puts it inside, so a mixer
       can be wired to a node held at VDD.
     - high
     - Cout is in ``ip/lna.sp`` and RFOUT is on the mixer side of it. The mixer input has no
       series capacitor.
     - ``sp``, ``tran`` (the mixer is biased through RFOUT)

Review of the design changes
----------------------------

The changes to the plan were worked from the specification, the plan and the list of changes with arithmetic on lumped networks, and no circuit was simulated. Figures marked as estimates come from a lumped small-signal network of the amplifier, solved with the parasitics stated in the rows, and they are not testbench results.

.. list-table::
   :header-rows: 1
   :widths: 4 42 8 30 16

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 15
     - At slow_hot and slow_cold, M1's drain (X) sits at 0.25 to 0.27 V. With VGS near 0.78 V and Vth near
       0.50 V, Vov is about 0.28 V and Vdsat about 0.20 V, which leaves 50 to 70 mV against the plan's 0.1 V.
       The drop of the mirror ratio from 36 to 30 implies an output slope of about 0.67 per volt, so at a V_X
       of 0.26 V the ratio falls to about 27.5 (11 mA) and gds1 rises to an estimated 15 mS. The gm/ID table
       was read at a VDS of 0.6 V, which M1 never sees.
     - medium
     - Tabulate M1 at a VDS of 0.25 V and print M1's VDS minus Vdsat in the op check at the slow corners.
       Widening M2 to gm/ID 9 lifts V_X by about 80 mV but adds about 60 fF at D (row 17), so the margin
       should come from M1. Done: M1 has 108 fingers at gm/ID 7.4 and M2 64 fingers, which puts X at
       0.31 V at slow_hot and 0.27 V at slow_cold with M1 at gm/ID 7.4 instead of 6.2. The gm/ID
       table stays at a VDS of 0.6 V, and the slow corners are judged on the testbenches.
     - ``tran`` op check and ``sp`` at slow_hot and slow_cold
   * - 16
     - With n1/k1 at 10.3, Rin = n1/(k1·Gm) is about 94 ohm at typ (Gm = 74 mS / (1 - 0.324) = 109 mS), and at
       6 GHz the gate network passes it almost unchanged (Zin about 92 + j13 ohm, S11 about -10 dB, estimate).
       At slow_hot, gm1 falls to about 61 mS (11 mA from row 15 and lower mobility at 85 °C), Gm to about
       90 mS and Rin to about 114 ohm. S11 at 6 GHz is then about -7.1 dB against the -8 dB row, and S21 at
       3.5 GHz is about 9.8 dB against 10 dB (estimate). A stronger T1 trades one row for the other (k1 of
       0.40 gives -8.6 dB and 9.2 dB).
     - high
     - Recover Gm at slow_hot rather than retune T1. The estimate meets both rows with a gm1 of 68 mS and a
       gds1 of 6 mS at that corner (S11 -9.3 dB, S21 11.6 dB), which needs about 20% more M1 current there and
       the headroom of row 15. Done through row 15 and a retune of the passives over the four
       corners: at slow_hot S21 is 10.26 dB and S11 -9.38 dB.
     - ``sp`` at slow_hot
   * - 17
     - The 1.12 nH of primaries resonate with C_D and T2's 50 fF between windings near 11 GHz. With the D-node
       resistor at 63 ohm (rppd at its low corner), the estimated minimum K at fast_cold is 1.9 at 15 GHz for a
       C_D of 100 fF (the plan's budget), but 1.04 at 13 GHz for 142 fF, and 0.93 with the resistor at 70 ohm.
       The 142 fF is M2's Cgd and Cdb (about 80 fF from the kit's 0.36 fF/um and 0.95 fF/um² figures), the
       20 fF wire load and about 40 fF from the windings and the resistor. The list gives no C_D, and the
       result also moves with where T1's 15 fF between windings is placed.
     - medium
     - State C_D with the windings' own capacitance. A 45 ohm D-node resistor raises the estimate to 1.47 at
       142 fF for about 0.2 dB of S21, but it also takes 0.2 dB of S11 from row 16. Done: the
       resistor is 46 ohm and K is 1.23 at fast_cold. C_D is not stated separately, because the
       rows measure its effect.
     - ``stab`` at fast_cold, on the schematic and on the extracted core
   * - 18
     - With T1 wound the wrong way, the loop puts about -(k1/n1)·Gm = -0.0976 × 109 mS = -10.6 mS at G, while
       the source through Cin and the pad, with the gate losses, gives 9 to 11 mS near the 2.9 GHz gate
       resonance. At typ the reversed loop grows at only about 0.34 per ns (estimate). It decays with 10% less
       k1·Gm or with a gds1 of 15 mS, and at slow_hot it decays at about 1 per ns, so kick_decay_db passes
       there. With the plan's n1/k1 of 5 the growth was about 3.6 per ns.
     - medium
     - Run the T1 polarity fault at fast_cold (growth about 1.7 per ns) as well as at typ, and record that at
       the slow corners S11 (above +3 dB) and K (below 0) catch it rather than the ringdown row. The design
       stays as it is. Confirmed on the fault copy: the kick decays by 62 dB at typ, and at
       fast_cold the output oscillates at 1.06 V, so tran stops. The fault now fails the T1 loop
       row (0.82 at typ), which runs in seconds. S11 reads +6.2 dB and K -1.41 at typ.
     - ``tran`` on the fault copy at typ and fast_cold, ``sp``, ``stab``
   * - 19
     - Cf (10 pF) is in series with Ls1 and cancels about 0.25 nH of it near 3.2 GHz. With a C_G of about
       0.30 pF, the resonance of Cin with Ls1 is at about 3.21 GHz nominal and 3.35 GHz with every MIM 10%
       low, above the plan's 3.3 GHz limit.
     - low
     - Count Cf in the branch and raise Cin to about 0.78 pF, which puts the low MIM corner at about
       3.27 GHz and the high one at about 3.03 GHz. Not done: Cin is 0.88 pF with Ls1 = 2.04 nH,
       which with Cf and a C_G of 0.45 pF puts the branch at 3.14 to 3.37 GHz over the MIM
       corners. The window only serves the L1 rejection, which reads 31.6 dB at worst.
     - ``sp`` at fast_cold (gate peaking near 3.5 GHz)

.. rubric:: Found sound

- Power and the mirror fault. At typ, 12 mA plus IREF at 1.2 V gives about 15 mW. With MB at one finger,
  MB and M2 run at about 0.42 V of Vov, V_X falls to about 0.26 V and M1 carries 19 to 21 mA, so the power
  is 23 to 26 mW and fails the 20 mW row by 3 mW or more. The reference PMOS keeps about 0.28 V of VDS, so
  the IREF trim still succeeds.
- Damping. The 240 ohm resistor costs 1.3 dB of S21 at 3.5 GHz and 1.5 dB at 6 GHz (counted in row 16) and
  about 0.1 dB of NF. The 70 ohm resistor costs about 0.2 dB of S21 and less than 0.1 dB of NF.
- Noise. Eight gate instances give 5 ohm of gate resistance. The estimate is 2.3 dB at typ and about 3.1 dB
  at slow_hot, and a single instance gives 4.3 dB at typ.
- T2 loop gain. In band it is k2/n2 (0.324) times the share of the D current in Lp2 (0.96 at 3.5 GHz and
  0.85 at 8 GHz with the 70 ohm resistor) times the share into M2's source (about 0.92), which gives 0.25
  to 0.29. At the Ls2 and Cb2 resonance (0.35 GHz) it is about ωM/(1/gm2 + R), or 3.8/(13.5 + 3) = 0.23.
  Above 10 GHz the lumped network did not settle it, and it is left to the ``loop`` testbench.
- T1 loop. In the estimate its phase does not reach zero below 20 GHz, where its gain is 0.12 or less.
- L1 rejection. The notch leaves about 4 ohm at resonance (18 to 21 dB with the MIMs at ±10%), the Cin and
  Ls1 high-pass adds about 11 dB and the Cout and Lload high-pass about 1.6 dB against 3.5 GHz, and Ls1 with
  Cf shorts G at 0.98 GHz. The estimate is 36 dB or more at every corner.
- Ringdown and start-up. Ls2 with Cb2 (0.35 GHz) and Cout with Lload and the mixer's 10 nH (about 0.6 GHz)
  are damped by M2's source and the mixer. The slowest mode decays at about 1.5 per ns, and the bias
  pole is the only slower one.
- Bias filter. With rhigh at its 1160 ohm/sq limit, -2300 ppm/K at -40 °C and the MIM 10% low, Rf·Cf at
  fast_cold is about 3.6 us, which gives 27 dB at 1 MHz plus 1.2 dB from the reference PMOS against MB
  (2.0 against 2.3 mS). At slow_cold it is about 6 us, so the power-up must run about 37 us (6.2 time
  constants) before the 1% op check. Above the filter, X follows VDD through M2's gate, and Cgd1 (57 fF)
  into about 140 ohm at G gives about -46 dB at 100 MHz.

Review of the layout and model plan
-----------------------------------

After the first build, the layout, model and fault sections of the plan were checked once
more against the specification, the rest of the plan, the built netlists and the sign-off
tool's rules, with arithmetic on lumped networks and no simulation. The findings are numbered
on from the table above.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 36 16

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 20
     - Finger-by-finger devices raise M1's gate capacitance by up to 20%, and with the bus and
       the route G carries about 96 fF more than the schematic, which takes S21 at slow_hot
       under the row.
     - high
     - The expected loads were put into the schematic first, and no retune of the lumped parts
       restored 0.5 dB of S21 margin there (the design failures list the three attempts).
       M1's row was then extracted, and the estimate was wrong in both directions: 351 fF of
       gate capacitance against 346 fF for the schematic instances, 38.5 fF of wiring on G, but
       79 fF on X and 40.6 fF on D. The lumped parts were retuned on the extracted core, where
       S21 at slow_hot is now 10.77 dB.
     - ``sp``, ``stab``, ``noise`` and ``loop`` on the extracted core, every corner
   * - 21
     - A source strap cut at one end of a ring joined at both ends still matches in LVS.
     - high
     - The ``core_source_strap`` fault cuts the sources of the first M1 instance from both the
       Metal1 bar and the Metal2 strap, so they reach VSS only through the substrate, and LVS
       fails. The strap's resistance (0.116 ohm from its squares, contacts and vias) is held
       under 0.2 ohm by the layout's own test.
     - the faults check of ``signoff/lna_core.toml``, ``tests/test_layout.py``
   * - 22
     - Once the core is drawn, a fault in ``ip/lna_core.sp`` alone no longer reaches the
       simulated netlist.
     - medium
     - The ``mirror_ratio`` fault patches the schematic and the layout script, and its build
       step is ``make gds``.
     - the faults check of ``signoff/lna.toml``
   * - 23
     - A model built from a G to X and an X to D two-port counts M2's source admittance twice
       and reads about 3 dB low.
     - medium
     - Built. The model (``model/``, the ``model`` testbench of ``signoff/lna.toml``)
       simulates the extracted core as one five-port at G, BIAS, X, D and VDD at its in-circuit
       operating point, with its port noise currents and their correlations, and the mixer
       input as a second block at the corner, so X is counted once. Its S21 at 6 GHz lies
       within 0.05 dB of the transistors' at every corner. A model of the design's own
       relations is not built, because the model reads the lumped parts from the netlists and
       solves the whole network node by node (row 29).
     - ``model.s21_error_db`` at every corner, in the ``signoff run`` whose table is in the
       README
   * - 24
     - Finger-by-finger devices multiply the work of ``tran`` by about eight.
     - medium
     - Measured: ``tran`` took 21 minutes at typ on the extracted core, 17 of them in the kick
       run. The 3 ps ceiling now holds only from the kick onwards, and the reference trim
       starts near the answer. ``tran`` at slow_cold, its slowest corner, now takes 8.3 minutes
       when run alone, and the whole CI time is in the README.
     - ``tran`` at every corner, the CI run time in the README

Review of the drawn core and the model as built
-----------------------------------------------

Once the core was drawn and the model had landed, the core's layout (rendered as pictures),
its extracted netlist, ``model/`` and ``measure/`` were checked against the plan, and the
model's tests were run with deliberate changes made to the model's code. No circuit was
changed or simulated for this check. Row 31 comes from a later check of the plan's CI time,
worked from the measured run times. Rows 25 to 28 and 30 were repaired in the layout script's
second pass, and each row's fix cell now gives what the covering test or run showed. Row 29 is
not done, and row 31 gives the CI time measured since.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 36 16

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 25
     - ``tests/test_layout.py`` counts 0.116 ohm for the source strap, but M1's sources reach
       the core's one VSS label through the ptap crossbar, which is Metal1 0.8 um wide and
       about 67.5 um long (about 11 ohm from end to end). The whole source path is then about
       0.4 ohm, which degenerates gm1 by about 4%.
     - medium
     - Widen the crossbar and stack it on Metal1 to Metal3, label VSS along its length, and
       count the whole path from every source to the VSS pin, at most 0.2 ohm. Done: the
       crossbar is 4 um on Metal1 and 3 um on Metal2 and Metal3 with a VSS label at every M1
       instance, and the test computes 0.164 ohm from the drawn squares and vias.
     - ``tests/test_layout.py``, counting the path to the pin, with a case of known answer
   * - 26
     - BIAS leaves the core at Rf's far end, so the RF current of T1's secondary reaches Cf
       through 38 um of Metal3 0.6 um wide. That is about 6 ohm and 40 pH, about the loss of
       the secondary winding itself, and a capacitance-only extraction cannot show it.
     - medium
     - Take BIAS out of the core from Cf's top plate, with at most 0.5 ohm between the BIAS
       pin and Cf. Done: BIAS leaves on a 12 um TopMetal1 strap from Cf's plates, 0.008 ohm in
       the test, and the line from Rf carries only DC.
     - ``tests/test_layout.py``, counting the squares and vias from the BIAS pin to Cf
   * - 27
     - M2's drain via stacks rise to Metal4, and a D plate runs over the cascode row, so the
       extracted netlist carries 27.2 fF from D to X, a path around M2 from the output node
       back into the cascode node.
     - medium
     - Stop the drain stacks at Metal2, run D's strap beyond the finger ends, and draw no D
       metal over X, for at most 10 fF from D to X. Done, and not enough alone (25.5 fF): most
       of the coupling sat between the cascode PCell's own drain and source strips, so M2's
       sources now keep the lower five contacts of each strip and the drains the upper four.
       The extraction gives 3.8 fF.
     - the D to X capacitance in the extracted netlist of the rebuilt core (``signoff extract
       signoff/lna_core.toml lna_core``), at most 10 fF
   * - 28
     - MB's three fingers sit alone in their own diffusion, two of them at its edges, while
       M1's fingers are mostly inner ones, so the 1:36 mirror ratio depends on the edge of the
       diffusion.
     - medium
     - Place MB in the middle of a diffusion of nine fingers, with three dummy fingers on each
       side. Done. The dummies on MB's right have gate, source and drain at IREF, because an
       odd finger count leaves IREF on MB's last strip, and LVS drops them as shorted dummies.
       The 20 mismatch samples at typ read S21 of 13.82 dB at least.
     - LVS of the rebuilt core in ``signoff/lna_core.toml``, and the 20 mismatch samples at typ
       (``s21_mismatch``)
   * - 29
     - The model reads every subcircuit from the netlists and solves the nodal network again,
       so its agreement within 0.05 dB only shows that it repeats the simulator. Its tests
       still passed with the core block's admittance doubled, the sign of k2 reversed, the
       noise doubled and the mixer block doubled.
     - high
     - Rewrite the model as the design's own relations, fed with the parameters of the
       simulated blocks, and test it with worked cases that each fail under one of those four
       changes. Not done: ``model/`` is still a netlist reader and a nodal solver of the
       small-signal network.
     - the model's tests, which must fail under each of the four changes, then
       ``model.s21_error_db`` at every corner with the rewritten model
   * - 30
     - With PYTHONDONTWRITEBYTECODE unset, as on a fresh machine, the kit's modules write
       ``__pycache__`` into the layout script's private temporary folder, ``os.rmdir`` then
       raises on a folder that is not empty, and ``make gds`` stops.
     - medium
     - The layout script removes its private folder together with its contents, in a
       ``finally`` clause. Done, and the build with the variable unset leaves nothing in
       ``/tmp``.
     - a build with the variable unset, ``env -u PYTHONDONTWRITEBYTECODE make gds``, which
       must write the GDS
   * - 31
     - The fine window of ``tran`` (steps of 3 ps or less over the 30 ns of the ringdown)
       keeps ``tran`` at about 540 s a corner on the extracted core, so CI needs about 50 CPU-minutes for
       the drawn core even with the ``mirror_ratio`` fault on a short testbench. Aimed at the
       power row of ``tran``, as it is now, the fault reruns ``tran`` at every corner on top of
       that.
     - high
     - Hold CI to 55 CPU-minutes for the design as it stands. The ``mirror_ratio`` fault moves
       from ``tran`` to a short idle testbench, and ``tran`` keeps its fine step only as long
       as the ringdown and the 6 GHz tone need. Done, and not enough alone (67.7 CPU-minutes):
       every testbench also skips gmin stepping, which failed at every slow_cold operating
       point. ``.ci/run`` then took 48.4 CPU-minutes in a fresh clone, with ``tran`` at 341 to
       383 s a corner.
       For the gain-switched variant the budget is at most 35 CPU-minutes more, with one
       sleep-and-wake testbench a corner whose settled value comes from the awake operating
       point, and DVDD paired opposite to VDD at the slow and fast corners instead of doubling
       the corners. The ``wake`` testbench, timed on the extracted core before its rows went
       in, took 40 s at typ. The variant's devices (drivers, core switches and a gain-step
       switch extracted as 32 fingers) first raised ``tran`` to 586 s at typ and the whole run of
       ``signoff/lna.toml`` to 84 CPU-minutes. Solving the transients with KLU and stopping the
       IREF trim at 10 ppm brought that run to 62 CPU-minutes. ``.ci/run`` with the variant then
       took 66.5 CPU-minutes in a fresh clone (3,952 s user and 36 s system), within the 90 of
       the two budgets together. The control logic added the flow (about 85 CPU-seconds) and a
       ``wake`` testbench whose 32 MHz clock sets its step, about 260 CPU-seconds a corner
       against 40 (Design failures, section Cost of the logic in the wake testbench). ``.ci/run``
       with the logic took 84.9 CPU-minutes in a fresh clone (5,030 s user and 66 s system).
     - ``/usr/bin/time`` of ``.ci/run`` on a fresh clone, whose user and system time together
       must stay within 55 minutes

Review of the gain-switched variant plan
----------------------------------------

Before the gain-switched variant was built, its plan (the modes, ports, blocks, budgets and
hazards) was checked by arithmetic on lumped networks, with no simulation. Three findings
changed the circuit's plan and are listed here. The budget finding is row 31 above, whose
measured CI time now includes the variant. The finding on the control logic's sleep current is
row 34. The one on the model in low gain (finding 25 of the plan's review, whose fix is a
block simulation of the gain step at the corner with the low-gain load in place for β) is not
done, because the model serves high gain only.
Figures are from the extracted core and the extracted gain step, in the ``signoff run
signoff/lna.toml`` named in the README, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 36 16

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 32
     - The primaries carry M2's current divided by 1 + Y_D (Z_prim + Z_OUT). The low-gain
       shunt drops Z_OUT from about 41 to 13 ohm, so with 150 fF at D the primaries take 13%
       more of M2's current at 8 GHz and 33% at 12 GHz. T2 was expected to go from 0.43
       towards 0.53 and T1 from 0.38 towards 0.5 at fast_cold, and Rin to fall about 20% at
       8 GHz, while rows on K and \|Δ\| alone would pass an amplifier that oscillates inside.
     - high
     - Low gain has its own loop, stability, match and noise rows at every corner, and its own
       kick at fast_cold, in the same testbenches as high gain. The shunt stayed at OUT, after
       both primaries. Measured, T2 in low gain is 0.42 at fast_cold (0.43 in high gain), T1
       0.18 (0.13), K at least 7.07, the match -9.60 dB at worst and the kick -95.4 dB, so the
       D-node damping needed no retune. The step's own capacitance at OUT, switched off, cost
       more than the loops did (Design failures, section Gain step off-state capacitance).
     - ``lg_t1``, ``lg_t2``, ``lg_k``, ``lg_delta`` and ``lg_s11`` at every corner, and
       ``lg_kick`` at fast_cold
   * - 33
     - 2 mV at BIAS is 1.4% of the supply current at gm/ID 7.4. FAST falls about 1.08 us after
       EN_REQ, and what is left then decays with Rf·Cf (4 to 5 us), so at 2 us 80% of it
       remains. 1 mV of charge injection alone would use 0.72% of the 1% wake budget.
     - medium
     - A transmission gate across Rf (BIAS near 0.81 V at slow_cold is too high for an NMOS
       alone at 1.08 V), 2 um NMOS and 4 um PMOS, with the rest of the wake within 1.6 mV when
       FAST falls. Measured, the supply current is within 1% of the awake operating point
       0.10 to 0.19 us after EN rises, before FAST falls, and FAST's fall moves it by less than
       0.1% (the driver's edge adds a 0.2 ns glitch, see Design failures). BIAS is within
       0.36 mV of the awake operating point when FAST falls, and the fall steps it by 0.11 mV at
       most.
     - ``wake``, ``fast_bias`` and ``fast_injection`` at every corner
   * - 34
     - By the kit's Liberty a flop costs about 0.95 uA at 32 MHz, so an ungated controller of
       about 16 flops draws 15 to 17 uA, and the EN_REQ synchroniser alone 1.9 uA. d_cosim
       draws no supply current, so a sleep row fed by the logic through d_cosim reads only
       the amplifier's current and passes.
     - high
     - Every flop of ``lna_ctrl`` sits behind one clock gate. The plan left the EN_REQ
       synchroniser on the ungated clock, but with it there the routed logic drew 7.3 uA at
       typ, because the clock tree tool added buffers to balance it against the gated flops
       (Design failures). The sleep rows add the routed logic's current from a transistor-level
       run of its netlist at each corner, 0.52 to 0.61 uA, to the amplifier's, for 0.68 to
       0.87 uA in all (the CI run named in the README, extracted core and gain step).
     - ``sleep`` at every corner and ``sleep_typ``, and ``flow_ungated_flops`` (flops clocked
       with the gate shut, 0)

Review of the control logic
---------------------------

The control logic departs from the plan in one way: every flop, the EN_REQ synchroniser
included, sits behind the clock gate, and the three requests reach the gate's enable without
a synchroniser (row 34). That design was checked against the specification and the plan by
working its cases through the RTL cycle by cycle and in short Icarus runs: the gate's latch
going metastable as a request changes just before CLK rises, requests shorter than a cycle,
RST_N at every phase, EN_REQ dropped during the count, gain changes during the count and after
READY, power-up with unknown state, glitches on the outputs and the paths that the
constraints leave untimed. A run of 200,000 random request changes, some coincident with CLK's
edges, matched the reference model in all 959,000 cycles after reset. Where the latch can go
metastable, the only flops whose D differs from their Q are the synchronisers' first stages,
so a late or short gated edge does no more harm than a free-running synchroniser would. No
finding of high or medium severity was made. The three of low severity follow.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 36 16

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 35
     - Awake with READY high, EN_REQ falls and rises again 40 ns later. The fall reaches EN and
       READY only on the third edge, 51 ns after the new rise, and a whole wake follows. A
       microcontroller that reads READY just after raising EN_REQ sees a stale 1, and READY can
       still rise up to two edges after EN_REQ has fallen.
     - low
     - Documented, with no change to the RTL, because gating READY with EN_REQ itself would put
       an asynchronous edge on READY. READY is valid from the third rising edge of CLK after
       EN_REQ changes, and EN_REQ must stay low for at least three clock periods to end a
       wake.
     - the datasheet's Control logic section. The reference model behaves the same way, so
       the self-checking testbench cannot catch it.
   * - 36
     - A gain change while awake leaves READY high through LG's edge and the kick that the
       shunt's switch puts on OUT, while the port description called READY the sign that the
       gain has settled.
     - low
     - READY is described as the wake's flag. LG follows GAIN_REQ on the second or third edge,
       and the 6 GHz gain settles within 0.67 ns of LG's edge, well inside a clock period.
     - the datasheet's Control logic section, and the gain-change record (``make
       gain-change``, extracted core)
   * - 37
     - A testbench that declares RST_N low from time zero gives no falling edge, and with the
       gate shut by RST_N no clock edge either, so the outputs stay unknown through the reset
       and for two edges after it. Silicon clears on the reset's level and is not affected.
     - low
     - The Icarus testbenches take RST_N from high (``lna_ctrl_tb.sv``) or unknown
       (``lna_ctrl_reset_tb.sv``) to low after time zero. In the ``wake`` testbench d_cosim's
       first input counts as a change from unknown, and READY reads 0 V from time zero.
     - ``logic_unknown_outputs``, and READY in ``wake.dat`` of the ``wake`` testbench

Review of the two top levels
----------------------------

Switched off, the gain step took 1.4 dB of S21 at 8 GHz at slow_hot, so the product was split
into ``lna``, without the step, and ``lna_gs``, with it (datasheet, section Top levels), and the
control drivers are to be drawn. The change, as the architecture plan gives it in its sections
"The gain step's cost, and two top levels" and "Control drivers, drawn", was checked against
the specification, the plan, the locked limits and the built files by reading and hand
calculation, with no simulation. It gave five findings, and the plan now carries each fix.
Figures called estimates come from lumped networks. The covering runs are those of the split
design: its whole sign-off run, ``make crossings`` on both top levels and the CI run named in
row 40.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 36 16

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 38
     - Once ``ctrl_driver`` is drawn, every testbench with a deck simulates its extraction. The
       ``wake`` testbench (cell key ``lna_core`` and ``lna_step``) and the model's deck writer
       replace only the files on their own fixed lists, so the sleep and wake figures would
       come from the drivers' schematic while labelled as extracted. The model's writer also
       stops unless ``sp.sp`` includes ``ip/lna_step.sp``, which the ``sp`` testbench of ``lna``
       no longer does. Moved onto ``lna_gs``, the drivers' testbench would read the amplifier's
       14.4 mA beside its static-current row of 1 uA.
     - medium
     - Every command testbench names in its cell key each drawn block that its deck holds,
       replaces exactly those, and stops if one that it names is missing. The drivers'
       testbench stays on ``ctrl_driver`` alone.
     - the ``wake`` testbench's cell key (``lna_core``, ``lna_step``) and the ``model``
       testbench in the whole ``signoff run``, and the case of ``tests/test_wake_bench.py``
       that refuses a deck missing a named block
   * - 39
     - The two top levels share every lumped part. At the match S21 scales with
       Rin/(Rs + Rin), so a retune for the S11 of ``lna`` that lowers Rin by 10% costs about
       0.47 dB at every frequency, more than the 0.14 dB that ``lna_gs`` has at slow_hot. The
       pending S11 crossings also carried the figures of the circuit with the step (-7.57 and
       -7.98 dB) in place of those of ``lna`` (-7.40 and -7.88 dB).
     - medium
     - Every retune of a shared part is judged on ``gs_s21_min_db`` at slow_hot too, or
       ``lna_gs`` gets its own values for the parts that move. No shared part was retuned, so
       ``lna_gs`` keeps 10.14 dB at slow_hot. The crossings were rerun on both top levels,
       and ``signoff/pending`` carries each one's own figures (``lna`` -7.40 and -7.88 dB).
     - ``gs_s21_min_db`` in the whole ``signoff run``, and the crossings rerun on both top
       levels
   * - 40
     - The cost of the split in CI was counted in analyses. A deck holds one amplifier and one
       reference trimmed through its own source, so ``stab``, ``noise`` and ``loop`` on
       ``lna_gs`` are three more decks a corner, each with 4 to 5 operating points of the
       trim. That is about 4 to 5 CPU-minutes, not two short AC runs.
     - medium
     - The cost is counted in decks. The small-signal runs of ``lna_gs`` go into one deck
       each (``stab_gs``, ``noise_gs`` and ``loop_gs``), which holds both gains, and
       ``.ci/run`` is timed again on a fresh clone. Row 31 holds the time measured before the
       split.
     - ``.ci/run`` under ``/usr/bin/time`` on a fresh clone: 80.2 CPU-minutes after the
       split, against the budget of 90
   * - 41
     - ``lg`` swept 2 to 11 GHz, so S21 at 1.575 GHz with the mixer was not on its grid, and
       no loop row judged ``lna_gs`` in high gain. With 150 fF at D and the step's 160 fF at
       OUT, a lumped estimate raises the primaries' share of M2's current from 0.85 to 0.93 at
       14 GHz and turns its phase by 10 to 12 degrees, so the loop rows of ``lna`` do not
       bound ``lna_gs``.
     - low
     - The high-gain sweep of ``lg`` takes the grid of ``sp`` (0.5 to 20 GHz, with the mixer),
       and ``loop_gs`` runs high gain as well as low gain, for ``gs_t1`` and ``gs_t2``.
     - ``gs_notch_db``, ``gs_t1`` and ``gs_t2`` at every corner
   * - 42
     - The breakdown of the step's off-state capacitance did not add up, because 73, 35 and
       12 fF make 120 fF, not 160 fF. The floor given for a step with a MIM (80 to 100 fF) lay
       below the recorded attempts (125 to 139 fF). At the NMOS's own 0.55 fF/um, a PMOS step
       of 150 to 200 um from OUT to VDD comes to 110 to 135 fF with its landing and wiring, so
       it may save little.
     - low
     - The breakdown counts the devices' own junction and overlap capacitance, about 40 to
       50 fF for the 80 um switch, and the rppd's body. The PMOS step is estimated the same
       way, from the kit's junction and overlap capacitance at the width that gives the step,
       and is drawn only if the estimate is at least 30 fF below the present step. The
       estimate gave 137 to 162 fF with a step spanning 8.5 to 15.5 dB over the corners, so
       it was not drawn, and the step's row stands out of reach after three attempts.
     - the PMOS step's estimate in the design failures (section Gain step off-state
       capacitance), and ``step_off_ff`` on the extraction of any step that is redrawn
   * - 43
     - Crossings kept the resistors at the transistors' corner, so the damping rppds at wcs
       against fast, cold transistors gave K 0.89.
     - medium
     - The load's damping is an rsil, lower when cold; that crossing stays.
     - ``stab.k_min`` at fast_cold_res_high_passives_high in ``make crossings``
