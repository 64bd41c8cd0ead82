Design failures
===============

Each failure met while the LNA was designed is kept here with its cause and fix. Figures are
from the schematic, from ``signoff sim`` runs of the testbench named in each entry on the netlist
of the time, at the typical corner unless a corner is named. Figures for the design as it stands
are from the ``signoff run`` whose table is in the README.

Gain short in the first cut
---------------------------

The first cut (M1 237.6 um in one instance, M2 100 um, T1 with k1 = 0.54 and Ls1 = 1.8 nH, T2
with Ls2 = 2 nH and k2/n2 = 0.31) gave S21 of 7.2 to 8.7 dB in band on ``sp``. The cascode node
swung 1.3 times the gate voltage, so M1's Cgd and drain losses took its effective
transconductance from 73 mS at 3.5 GHz to 46 mS at 8 GHz, and T2 raised M2's current by only
1.13 times because X's own swing drew about as much current through Ls2 as the coupling put in.
M2 at 100 um also left M1 with only 0.34 V of drain voltage.

The fix came in steps. A 4 to 5 nH Ls2 draws less of X's swing, a weaker T1 gives the boosted
Gm its 50 ohm, narrower M1 fingers cut the roll-off, and Lload was retuned. The split of M1
described below removed the largest remaining loss.

Noise figure of 6 to 7 dB from the RF model's gate resistance
-------------------------------------------------------------

With M1 as one instance of 72 fingers, ``noise`` gave NF up to 6.2 dB. A per-device noise
summary showed M1's gate resistance contributing as much noise as the source itself. The kit's
RF model (rfmode=1) adds a fixed 40 ohm gate resistance (rgo) and about 0.9 kohm of bulk
resistance to each instance, whatever its finger count. A 72-finger instance measured 41 ohm at
its gate and a single finger 117 ohm.

M1 and M2 are now several instances of 8 or 9 fingers in parallel, each a separate device with
its own gate connection. NF fell to 3.0 dB at typ, and S21 at 8 GHz rose by 3 dB.

K below 1 near 11 GHz after the split
-------------------------------------

Once the gate resistance no longer damped the core, ``stab`` gave K = 0.58 at 11.3 GHz. The
primaries (1.1 nH) resonate with the capacitance at D near 12 GHz, and the peak current there
coupled back through T1 raised S12 to -25 dB. More damping at the output alone did not restore
K. A 46 ohm rppd across Lp2 damps the resonance. With 235 ohm across Lload and T1 at
k1 = 0.279, K is at least 1.23 at every corner.

Output of the amplifier alone unstable without damping
------------------------------------------------------

With Lload alone at the output, ``stab`` gave K = -0.19 and a magnitude of S22 above 1 near
1.5 GHz, and K near 0.2 in band. A current-source output into an inductor is almost lossless, so the reverse
path through T1 was enough to make the two-port potentially unstable. An rppd resistor across
Lload (now 235 ohm) fixes it at a cost of about 1.3 dB of S21.

Testbench reference current 3% low
----------------------------------

The first testbench reference mirrored a replica PMOS whose drain sat at a different voltage, so
IREF read 0.388 mA for 0.4 mA. Every testbench now trims the reference gate at its corner by
bisection to 0.4 mA, and the post refuses a run whose IREF is more than 1% off.

Mixer input with a tail current source
--------------------------------------

A mixer input biased by an NMOS tail instead of its 10 nH source spiral matched better on its
own (S11 below -23 dB), yet cut the amplifier's S21 at 8 GHz by 1 dB. The spiral had been part of
the output tuning with Lload and Cout. The spiral was kept, and the common-gate device was sized
from the gm/ID tables (46 um at 3 mA).

M2 at gm/ID 9
-------------

The plan's M2 at gm/ID 9 or more is about 330 um wide at 12 mA. Before the split it cut S21 at
8 GHz to 5.7 dB, and after the split a 64 to 80 finger M2 pulled K at fast_cold to 0.78 and 0.59
with the damping of the time. M2 is 64 fingers of 3.28 um at gm/ID 7.05.

Gain and match at slow_hot
--------------------------

With M1 at 72 fingers (gm/ID 6.2), S21 at slow_hot was 8.8 dB at 8 GHz and S11 -8.25 dB, while
the other corners met both rows. At slow_hot M1's drain sits at 0.27 V (VDD of 1.08 V less M2's
gate-source voltage), so M1 runs close to triode. With M2's gate raised to 1.35 V in a diagnostic
run, M1's transconductance at slow_hot rose from 45 to 58 mS, which showed that headroom was the
cause. M1 now has 108 fingers of 2.18 um at gm/ID 7.4, whose lower saturation voltage restores
the margin, and the passives were retuned over the four corners. S21 at slow_hot is 10.3 dB and
S11 -9.4 dB. The attempts on the way were: the M2 width (100 to 330 um) and T1 coupling, the T2
windings with narrower M1 fingers, a search over nine passive values at the four corners, and M2
at 64 and 80 fingers.

Kick decay rejected on a settled circuit
----------------------------------------

``tran`` refused a stable circuit because the output, 86 dB below the kick's peak, still climbed
by about 0.6 uV from 10 to 40 ns while the bias filter recovered from the kick. The growth check
now takes the envelope about a straight line fitted over that window. The decay figure itself
still uses the envelope about the pre-kick level.

Transient start of the RF model
-------------------------------

Every transient of the rfmode=1 devices starts with a small step of their own, even from a
correct operating point, which left a 1.5 uV tail with a 30 ns time constant. The kick is applied
200 ns into the run.

Oscillating circuit in the power-up transient
---------------------------------------------

With T1 wound the wrong way (the planted fault) the amplifier oscillates at full swing at
fast_cold, and the power-up transient with large steps ran for more than 15 minutes. ``tran``
now runs the kick first and skips the power-up, with an error, when the output still rings above
a tenth of its peak 30 ns after the kick.

False operating point after a transient
---------------------------------------

An op run straight after the kick transient settled on a false point (gate at 0.42 V, M1 almost
off) once gmin stepping failed. ``tran`` resets the circuit before each later analysis and checks
that each fine transient starts at the idle operating point's supply current within 0.1%.

Noise temperature of the source resistor
----------------------------------------

In this ngspice a resistor with ``temp=16.85`` makes noise at 317 K in ``.noise``, because the
instance temperature is added to the nominal one. ``noise`` sets the source resistor's ``dtemp``
against the corner's temperature instead, which gives 290 K at -40, 27 and 85 C.

Margin lost to the estimated extraction loads
---------------------------------------------

Before the core was drawn, its expected extraction loads were added to the schematic (66 fF
more at G for the finger-by-finger gate capacitance, 30 fF more at G and at X for wiring and
15 fF more at D). ``signoff sim`` runs of ``sp`` at the four corners, on a copy of the netlist
with these loads, gave S21 of 9.69 dB and S11 of -7.08 dB at slow_hot, against the 10.26 dB
and -9.38 dB of the schematic without them. Three attempts on the schematic with the loads
did not restore 0.5 dB of S21 margin there:

- a random search over eleven lumped values at the four corners (about 100 runs of ``sp``,
  ``stab``, ``noise`` and ``loop``), whose best point gave 9.92 dB with S11 of -9.2 dB;
- the same search with the notch inductance free and a linearised search that held S11, K
  and both loop gains, which reached 10.26 dB at slow_hot;
- M1 as 14 instances (1:42) and M2 as 10, which gave 9.81 dB with S11 of -6.44 dB, and K of
  0.91 at fast_cold.

The core was then drawn and M1's row extracted, and the estimate turned out wrong in both
directions (see the next entry), so the design was retuned on the extracted core instead.

K below 1 near 10 GHz on the extracted core
-------------------------------------------

The extraction of the drawn core (``signoff run signoff/lna_core.toml``) put 38.5 fF of
wiring on G, 79 fF on X and 40.6 fF on D, 27.2 fF of it between X and D, mostly between the
interleaved source and drain strips inside M2's fingers. M1's row has 351 fF of gate
capacitance against 346 fF for the schematic instances at the same bias, so the finger-by-finger
devices added about 2%, not 20%. The estimate was thus 90 fF high at G and about 50 fF and
25 fF low at X and D. With the lumped values of the schematic, ``signoff sim`` runs of
``stab`` on the extracted core gave K of 0.93 at slow_cold and 0.99 at fast_cold near
10.3 GHz, where the primaries resonate with the larger C_D and S21 was still 12 dB.

The lumped parts were retuned on the extracted core by a linearised search over eleven values
at the four corners with ``sp``, ``stab``, ``noise`` and ``loop``, aiming at S21 of 10.5 dB,
S11 of -9 dB, K of 1.15 and loop gains below 0.45. Its first point without the loop bench
raised T2's return ratio to 0.52 at fast_cold, over the project's row, so the loop bench
was added to the search. T1 is now weaker (k1 = 0.213, n1/k1 = 13.9), Lload larger
(3.89 nH), the notch inductor 3.77 nH and T2's primary 0.90 nH.

Operating point of a minute on the extracted core
-------------------------------------------------

On the extracted core every op of the reference trim took up to a minute at slow_cold,
because Newton failed from zero and fell back on source stepping. A diagnostic copy with Rf's
kit resistors (rhigh) replaced by plain ones converged in 2 s, so the kit's resistor model on
the filter node, which Rf alone ties at DC, is the cause. The bisection of the trim made it
worse, because its early steps set the reference far from the answer. A 1 Tohm shunt on every
node (``rshunt``) sped up some ops but left one that had not converged after 5 minutes, and
was dropped. The benches now trim by secant steps that start near the answer, and ``sp`` at
slow_cold takes 20 s in place of 72 s. That was not enough for ``tran``, whose tighter
tolerance (reltol of 1e-4) left an op of the trim still in source stepping after 14 minutes at
slow_cold in the first whole run on the extracted core. Every bench now also gives a nodeset
of 0.75 V on IREF, G and BIAS, near the bias at every corner. In a diagnostic copy of ``tran``
at slow_cold, five ops over the trim's range then took 24 s in all.

Transient of twenty minutes on the extracted core
-------------------------------------------------

``tran`` at typ took 21 minutes on the extracted core, 17 of them in the kick run, whose
3 ps ceiling held over the idle 200 ns before the kick as well as the 41 ns after it (80,425
points). ngspice has no way to change the ceiling during a run, and breakpoints from a pulse
source every 3 ps cut the step far below it (166,004 points in a test). The kick run now has
a 50 ps ceiling and an isolated node driven by a 40 GHz sine from the kick onwards, whose
truncation error holds the step under 3 ps after the kick. The post still refuses a run whose
step exceeds 3 ps from 10 to 40 ns after the kick. On the schematic the kick run fell from
80,425 to 32,085 points with a largest step of 2.6 ps after the kick.

Gain, noise and match at the crossings of the passives
------------------------------------------------------

``make crossings`` on the extracted core met every binding row at fast_hot and at fast_cold
with the passives moved either way, and K stayed above 1 at every crossing. It missed at the
slow corners, where the design has the least Gm. With every lumped L, k and Q and the MIMs 10%
low against slow_hot, S21 fell to 8.40 dB and NF rose to 6.06 dB, and with k high and the rest
low to 8.26 dB and 6.09 dB. The Q of 9 at 85 C adds loss at the input and the output, and the
lower inductances move both high-passes above 3.5 GHz. With L and Q high and k and the MIMs low,
the input match moved to -6.94 dB at slow_hot and -7.17 dB at slow_cold. These cases are not
mended. Each is listed in ``signoff/pending`` with its figure, and ``doc/crossings.rst``
holds every figure of the crossings.

Two attempts to mend them by retuning the lumped parts alone are recorded here; neither was
taken into the design. Both came from a coordinate search over the lumped values on the
model's saved block simulations at all 17 corners and crossings (``signoff sim
crossings/lna.toml model``, extracted core), whose aim was the least margin over S21, S11,
NF, L1 rejection, K and \|Δ\|, with 0.5 dB kept at the four sign-off corners. The search was a
scratch script outside the project. Each result was then simulated on the transistors with
``signoff sim crossings/lna.toml sp noise stab loop --corner C`` on a scratch copy of the
tree with the values below (extracted core).

- Attempt 1, every lumped value free: Cin 0.81 pF (23.27 um square), T1's primary 0.177 nH,
  T2 with k 0.85, 1.050 nH and 3.943 nH, Lload 7.23 nH, Cout 37.05 um square, Lnotch 3.47 nH,
  Rdamp and Rdp at l = 1.230 um and 0.996 um. On the transistors S21 rose to 10.16 dB
  (slow_hot_passives_low) and 10.11 dB (slow_hot_k_high_l_low), NF fell only to 5.22 dB and
  5.25 dB, S11 at slow_hot_l_high_k_low rose only to -7.70 dB, L1 rejection fell to 20.33 dB
  at slow_cold_k_high_l_low, and T2's return ratio rose to 0.60 at fast_cold, which misses
  the project row's 0.5 at a sign-off corner. Rejected.
- Attempt 2, T2 kept: Cin 23.27 um square, T1's primary 0.164 nH, Lload 4.73 nH, Cout 42.02 um
  square, Lnotch 3.60 nH (with the notch MIM at 43.47 um square to stay at L1), Rdamp and Rdp
  at l = 1.284 um and 1.522 um. On the transistors every sign-off row was met at typ,
  slow_hot, slow_cold and fast_cold, but S11 at slow_hot fell to -8.16 dB (0.16 dB of margin,
  against 1.13 dB now). The crossings moved the right way and still missed: S21 9.73 dB and
  9.62 dB, NF 5.25 dB and 5.27 dB, S11 -7.61 dB at slow_hot_l_high_k_low.
  slow_cold_l_high_k_low was not simulated on the transistors in either attempt (the model
  gave -8.14 dB for attempt 1 and -8.04 dB for attempt 2).
  Not taken, because it missed all the same rows and cut the sign-off margin of S11 from
  1.13 dB to 0.16 dB.

The search did not find a set of lumped values that meets every row at the crossings: its
best least margin stayed between -0.21 and -0.31 dB in three runs with different freedoms.
What is left is the NF and S21 at the band's lower edge with the inductors low at slow_hot,
and S11 at the upper edge with L high and k low, which pull Cin and Ls1 in opposite
directions. A third attempt needs more transconductance in M1 at slow_hot (a larger mirror
ratio, within the 20 mW power limit at typ), which changes the drawn core.

Sensitivity at the worst crossings
----------------------------------

Before the third attempt, each multiplier of the two worst crossings was put back to its
sign-off value one at a time, to find which part of the 10% move costs each row most. The
runs were ``signoff sim crossings/lna.toml sp noise --corner C --at scale_x=1`` for L, k and Q,
and ``signoff sim signoff/lna.toml sp noise --corner slow_hot`` with the crossing's three
multipliers for the MIMs (which puts the MIMs back at slow_hot's own wcs). They ran on the
first drawn core (extracted) with the lumped parts and IREF of the design as it then stood.
Each figure is at the band edge where the row fails, 3.5 GHz for S21 and NF and 8 GHz for S11.

.. list-table:: slow_hot with k 10% high and L, Q and the MIMs 10% low (S21 and NF worst)
   :header-rows: 1

   * - Case
     - S21 at 3.5 GHz
     - NF at 3.5 GHz
     - S21 at 8 GHz
   * - slow_hot, every part nominal
     - 10.77 dB
     - 4.08 dB
     - 11.24 dB
   * - the crossing
     - 8.26 dB
     - 6.09 dB
     - 11.07 dB
   * - L put back
     - 9.46 dB
     - 5.20 dB
     - 10.88 dB
   * - k put back
     - 8.34 dB
     - 6.07 dB
     - 10.95 dB
   * - Q put back
     - 8.70 dB
     - 5.77 dB
     - 11.34 dB
   * - MIMs put back
     - 9.51 dB
     - 4.91 dB
     - 11.26 dB

.. list-table:: slow_hot with L and Q 10% high and k and the MIMs 10% low (S11 worst)
   :header-rows: 1

   * - Case
     - S11 at 8 GHz
     - S11 at 3.5 GHz
     - S21, least from 3.5 to 8 GHz
   * - slow_hot, every part nominal
     - -9.13 dB
     - -12.71 dB
     - 10.77 dB
   * - the crossing
     - -6.94 dB
     - -12.84 dB
     - 10.77 dB
   * - L put back
     - -7.78 dB
     - -11.04 dB
     - 10.44 dB
   * - k put back
     - -7.49 dB
     - -12.91 dB
     - 10.98 dB
   * - Q put back
     - -7.17 dB
     - -13.37 dB
     - 10.55 dB
   * - MIMs put back
     - -7.31 dB
     - -12.05 dB
     - 11.04 dB

Both failures sit at one band edge each. S21 and NF fail together at 3.5 GHz, and they are
set by the L and C of the input high-pass (L or the MIMs alone recover 1.2 dB of S21 and 0.9
to 1.2 dB of NF, Q 0.4 dB, k almost nothing). The lever there is to move the Cin and Ls1
high-pass down, so that a 10% rise of its corner stays below 3.5 GHz. S11 fails at 8 GHz,
where L counts most (0.84 dB) and k next (0.55 dB, through Rin = n1/(k1·Gm)). The lever there
is a lower nominal Rin at the slow corners, from more Gm, with the match's upper edge moved up.
NF at slow_hot with every part nominal (4.08 dB, the stretch row) also peaks at 3.5 GHz.

Third attempt at the crossings: more Gm and a retune over every corner
----------------------------------------------------------------------

The sensitivity above pointed at the input high-pass for S21 and NF and at Rin for S11. The
third attempt raised IREF from 0.40 to 0.44 mA (M1 at 12.8 mA at typ and 11.7 mA at slow_hot,
17.3 mW at typ) and retuned every lumped part outside the notch together, on the second-pass
drawn core:

.. list-table::
   :header-rows: 1

   * - Part
     - Before
     - After
   * - Cin
     - 0.70 pF (21.55 um square)
     - 0.81 pF (23.24 um square)
   * - T1: Lp1, Ls1, k1
     - 0.178 nH, 1.553 nH, 0.2127
     - 0.153 nH, 1.688 nH, 0.2544
   * - T2: Lp2, Ls2, k2
     - 0.900 nH, 4.869 nH, 0.80
     - 0.988 nH, 5.982 nH, 0.85
   * - rppd across Lp2
     - 47 ohm
     - 81 ohm
   * - Lload, and the rppd across it
     - 3.89 nH, 215 ohm
     - 6.04 nH, 252 ohm
   * - Cout
     - 47.50 um square
     - 48.31 um square

The values came from a search on the model's network, in a scratch script outside the project.
The model bench ran at all 17 corners and crossings with the new IREF (``signoff sim
crossings/lna.toml model --samples 0 --at irefnom=0.44m``, extracted core), and the search
rebuilt the network from those saved blocks for each set of values. It added the return
ratios of T1 and T2 by double injection on the same network, which matched the loop testbench
within 3% (T1 0.440 against 0.439 and T2 0.513 against 0.508 at fast_cold). The aim was the
least margin over the crossings' rows and, at the four sign-off corners, over S21 of 11 dB,
S21 to 9.25 GHz of 10 dB, S11 of -9.5 dB, NF of 4.0 dB, K of 1.2 and both return ratios of
0.45. A first search let T2's coupling reach 1.01, which no winding can have, and was thrown
away, so k2 is capped at 0.85 (0.94 at the crossing with k 10% high). The search scaled the
rppd resistors in proportion to their length, which ignores their end resistance, so it
expected 92 ohm across Lp2 where the drawn length gives 81 ohm. The transistor runs below use
the kit's part.

On the transistors every sign-off row holds with the margin in the README (S21 11.54 dB, S21 to
9.25 GHz 10.16 dB and NF 3.58 dB at slow_hot, both stretch rows now met). ``make crossings``
met S21 and NF at every crossing, the worst being 10.40 dB and 4.76 dB at
slow_hot_k_high_l_low (8.26 dB and 6.09 dB before), and K is at least 1.02 at
fast_cold_passives_high. S11 still misses at the two crossings with L and Q high and k and the
MIMs low: -7.40 dB at slow_hot_l_high_k_low (-6.94 dB before) and -7.88 dB at
slow_cold_l_high_k_low (-7.17 dB before). At slow_hot with every part nominal S11 is -9.06 dB,
which meets the specification's -8 dB and misses the -9.5 dB that the margin aimed for.

Why S11 is left. At slow_hot_l_high_k_low the input resistance swings from 22 to 108 ohm across
the band (sp testbench, extracted core): k1 10% low raises the mid-band Rin = n1/(k1·Gm) by
11%, and the longer windings move the match's upper edge down. The search ended with three
margins equal, the S11 of this crossing, S11 at slow_hot and K at fast_cold_passives_high. A
stronger T1 lowers Rin and helps both S11 figures but takes K at the fast crossing below 1,
and a larger Cin or Ls1 gives back the lower band edge that S21 and NF needed. Meeting all
three needs a match that is less sensitive to k1 than Rin = n1/(k1·Gm), or a higher-order
input network, which changes the architecture. These two rows stay in ``signoff/pending`` with
their figures, after three recorded attempts.

Model 5 to 10 dB off the transistors below 2 GHz
------------------------------------------------

The first run of the model bench at typ (extracted core) gave S21 within 0.1 dB of the
transistors from 2 to 20 GHz but 5 to 11 dB high from 1.4 to 1.8 GHz, around the notch. The
core block held VDD at AC ground, so M2's gate was taken as grounded. On the die the supply
bond wires (250 pH) and the 34 pF decoupling capacitor resonate near 1.4 GHz, and there M2's
gate moves with VDD. The core block now has VDD as a fifth port beside G, BIAS, X and D, and
the model follows the transistors within 0.17 dB from 0.5 to 20 GHz, the notch included
(model bench, typ).

Fault build broken by another build at the same time
----------------------------------------------------

The first ``signoff run signoff/lna.toml`` with two planted core faults (mirror_ratio and
cascode_instances) built both at once, and mirror_ratio's ``make gds`` stopped in the kit's
PCell library with ``FileNotFoundError: /tmp/bondpad_code_pre.py``. The library writes each
preprocessed module under a fixed name in the temporary folder and deletes it after loading,
so the second build deleted the first one's file. The layout script now points Python's
temporary folder at a private one before it loads the library, and two ``make gds`` runs in
separate copies at the same time both finished.

Model at the crossings with the passives at their nominal values
-----------------------------------------------------------------

The first run of the model bench at a crossing (slow_hot_passives_low, extracted core) gave a
model S21 at 6 GHz 0.27 dB below its own transistor run, and that transistor run 0.34 dB above
the crossing's sp testbench. signoff gives a crossing's multipliers of L, k and Q as ``.param``
lines in the header, and the model's decks included the header first and the design files
after it, whose own ``.param scale_l=1`` lines won. The model also took the multipliers from
environment variables that signoff does not set. The decks now repeat the header's ``.param``
lines after the design files, and the network takes the multipliers from the header. The
model bench at that crossing then gave the crossing's sp figure (12.005 dB at 6 GHz) and an
error of 0.050 dB, and at typ its figures did not change. The sign-off corners have no
multipliers, so no sign-off figure was touched.

Touchstone views without their comment lines
--------------------------------------------

The first ``make views`` wrote Touchstone files that did not say what they held: the model gave
scikit-rf its comment as a list, and scikit-rf writes only a string's lines as comments. The
model now joins its lines into one string, and each file names the lna, its corner, its ports,
the netlist of the core and its generator (model bench at typ, extracted core). A test reads a
written file back for its comment lines and its S21.

Layout build that failed on a fresh machine
-------------------------------------------

With PYTHONDONTWRITEBYTECODE unset, as on a user's machine, ``make gds`` stopped at the end of
the build. The kit's PCell modules left ``__pycache__`` in the layout script's private
temporary folder, and ``os.rmdir`` refuses a folder that is not empty. The script now removes
the folder with its contents in a ``finally`` clause, which also restores Python's temporary
folder, and ``env -u PYTHONDONTWRITEBYTECODE make gds`` leaves nothing in ``/tmp``.

27 fF across the cascode in the first drawn core
------------------------------------------------

The first extraction gave 27.2 fF from D to X. Stopping M2's drain stacks at Metal2 and moving
D's strap beyond the gate ends, as the layout's second pass planned, still left 25.5 fF. Most
of it (about 22 fF) sat between the cascode PCell's own drain and source Metal1 strips, which
face each other along the whole finger at 0.35 um, and only about 5 fF in the old plate. In
M2's row the sources now keep the lower five contacts of each strip and the drains the upper
four, so no drain strip faces a source strip. The extraction gives 3.8 fF from D to X. Each
strip has twice its contact resistance, which is small against 1/gm2.

Fill-blocking layers that changed the extraction
------------------------------------------------

The kit's per-layer nofill datatypes, drawn over the rows, are read by Magic as obstructions.
The one on Activ erased the transistors from the extraction, and those on GatPoly and the metals
changed the extracted capacitance. The core now carries the kit's NoMetFiller layer alone,
which keeps metal fill off the rows and the RF routes and leaves the extraction unchanged.
The filler rules keep active and poly fill 1.1 um from the devices in any case.

IREF shorted to BIAS after MB moved
-----------------------------------

When MB became the middle three fingers of a 9-finger diffusion, the first redraw brought IREF
down onto Rf's far terminal, and LVS found IREF and BIAS shorted. IREF now comes down from MB's
own last drain strip. The same redraw put the crossbar's via arrays over the column's via stack,
which DRC refused; the crossbar now ends at the column.

Ringdown figure at the numerical floor
--------------------------------------

The ringdown row reads about -108 dB at typ, which is the transient's numerical floor, not the
circuit's decay, so it depends on the step in the first 10 ns after the kick. Starting the
40 GHz pacing node just before the measured window (9.5 ns after the kick) cut ``tran`` from
394 to 318 CPU-seconds at typ but moved the figure to -112 dB, because the larger steps damp
the response numerically. The pace still starts at the kick. The kick run ends 0.1 ns after the
window and the tone run lasts 6 ns, which cut ``tran`` from 439 to 394 CPU-seconds at typ with
the same figures.

CI over its CPU budget from slow_cold's operating points
---------------------------------------------------------

With the mirror fault moved to the idle testbench, ``.ci/run`` in a fresh clone still took
67.7 CPU-minutes (4,065 s of user and system time) against the budget of 55. At slow_cold
``sp`` alone took 102 CPU-seconds against 19 at slow_hot. Every
operating point of the reference trim there failed Newton once the nodesets were released,
then spent most of its time in gmin stepping, which failed too, before source stepping found
the point. Every testbench of ``signoff/lna.toml`` now runs with ``gminsteps=0``, so a failed
Newton goes straight to source stepping. At slow_cold ``sp`` fell to 26 CPU-seconds, ``idle``
from 95 to 40 and ``model`` from 163 to 84, with the same figures (S21 within 0.006 dB, the
loop ratios and the model's figures equal to four digits), and typ and fast_cold did not slow
down.

Gain step off-state capacitance
-------------------------------

The gain step (``ip/lna_step.sp``) needs about 14 ohm from OUT to VSS for a 10 dB step, so its
switch is wide, and a MIM must block OUT's DC, which sits at VDD through Lload. Switched off,
the step adds its MIM's bottom-plate capacitance to the substrate and the switch's and rppd's
capacitance, all seen through the MIM, to OUT. The plan's budget for this was 60 fF, worked
out for a 0.3 dB loss at 8 GHz. The extracted step (``signoff run signoff/lna_step.toml``) adds
140 to 162 fF, and with it S21 of the whole amplifier on the extracted core at slow_hot fell from
11.53 dB (step left out) to 10.20 dB (``sp``). The loss grows with frequency: none at 3.5 GHz,
0.8 dB at 6 GHz and 1.4 dB at 8 GHz. A plain 160 fF capacitor at OUT in its place gives the same
loss within 0.1 dB, so the capacitance alone is the cause.

Each change below was drawn, extracted and simulated in the whole amplifier (``sp`` and ``lg``
at slow_hot and fast_cold, extracted core):

* The MIM's top plate at OUT or its bottom plate: the difference is about 1%, because whichever
  plate faces the switch still reaches OUT through 10 pF. A wider bottom plate to shield the
  top plate's fringe raised the figure from 141 to 144 to 150 fF.
* A 5 pF MIM with switches of 60 to 90 um and rppds of 34 to 80 um: 125 to 130 fF, with S21 at
  slow_hot of 10.08 to 10.45 dB. The switch, the rppd and their landing now dominate, and a
  narrower switch needs a smaller rppd to keep the step, whose wider landing gives the
  capacitance back. 4 pF and 6 pF gave 10.39 and 10.33 dB.
* Lload from 4.6 to 5.9 nH and Cout from 40 to 48 um: S21 at slow_hot moved by 0.15 dB at most,
  because the capacitance lowers the output admittance over the whole upper half of the band,
  which one shunt inductor can't cancel at both edges.
* The load's damping rppd from 252 to about 360 ohm: 0.1 to 0.2 dB more S21 at slow_hot, for a
  K at fast_cold of 1.34 to 1.22 against 1.45.

* IREF raised from 0.44 to 0.48 mA, Ls2 lowered from 5.98 to 5.5 nH for more boost, and the
  damping across Lp2 raised from 81 to about 100 ohm: S21 at slow_hot moved by 0.02, 0.05 and
  0.11 dB. The loss is set by the output node's bandwidth, not by the transconductance.
* The same step at RFOUT, on the mixer's side of Cout: S21 at slow_hot 10.11 dB, with the same
  step.

The step therefore stays at 10 pF with an 80 um switch and a 34 um rppd, which gives the flattest
step over the corners. Every binding row still holds with it, with S21 at slow_hot at
10.14 dB where the margin pass had reached 11.54 dB. The ``step_off`` row of
``signoff/lna_step.toml`` and the lost margin stay in ``signoff/pending`` with their best
figures. A lower capacitance needs another kind of step, which would change the architecture.

A step without a MIM was then estimated before anything was drawn: one sg13_lv_pmos from OUT
to VDD (L 0.13 um, 5 um fingers), gate at VSS in low gain and at VDD in high gain. The figures
come from ngspice runs of the single device with the kit's models at typ, slow_hot and
fast_cold, and from a copy of the ``lg`` testbench on the schematic core with the PMOS in the
step's place. Neither deck is kept in the project.

* Matching today's shunt resistance at slow_hot (17.6 ohm at 6 GHz) takes 230 um. Switched off,
  it adds 128 to 131 fF of its own (about 86 fF of gate-drain overlap and 43 fF of drain
  junction at typ, 0.56 fF/um, whatever the finger count), and 159 to 162 fF with OUT's 12 fF
  landing and about 19 fF of drain wiring scaled from today's switch.
* In the amplifier the PMOS works with only about 85 mV across it, so 196 um already gives
  today's step at slow_hot (8.53 dB against 8.57 dB). That device adds 109 to 111 fF, or 137 to
  139 fF with its landing and wiring.
* The bare PMOS's resistance moves 2.5 times from fast_cold to slow_hot, against 1.45 times for
  today's rppd and NMOS. With 196 um the step spans 8.5 dB at slow_hot to 15.5 dB at fast_cold,
  so no width keeps it within 8 to 12 dB at every corner, and a series rppd to flatten it needs
  a wider device and more capacitance.
* In low gain the PMOS carries part of M2's DC current past Lload's 13 ohm, so OUT and M2's
  drain rise by 76 to 83 mV at slow_hot.

The estimate comes to 21 to 23 fF below today's step at best, short of the 30 fF that would
justify drawing it, and the step's spread alone rules it out. So the PMOS step was not drawn,
and the step_off row carries the three recorded attempts (plate and bottom plate, smaller MIMs
with narrower switches, and this estimate) as out of reach. This is why the product has two top
levels: lna leaves the step out and keeps its margin, and lna_gs carries it.

IREF switch too narrow for the reference's headroom
---------------------------------------------------

The first IREF switch, a 20 um PMOS between the IREF pin and the mirror, dropped 0.11 V at
slow_hot and 0.10 V at slow_cold (``sp``, schematic), because its gate sits at VSS while its source is only about
0.9 V above it, and its bulk at VDD raises its threshold. The IREF pin then sat at 0.89 to
0.91 V under a 1.08 V supply. The reference held from VDD still reached 0.44 mA, but the one
held from VSS (``psrr``) ran out of gate drive at 0.405 mA at slow_hot (``signoff run``,
extracted core), and the testbench refused the run. At 60 um the drop is 40 to 45 mV (40, 60 and 80 um gave 65, 45 and 34 mV
at slow_hot on the schematic), and ``psrr`` trims to 0.44 mA at every corner.

Supply glitch at the drivers' edges read as a slow wake
-------------------------------------------------------

At fast_cold on the schematic the wake time read 1.0005 us, although the supply current had
settled within 0.1 us. When FAST falls, the drivers' edges ring the bond wire and the
decoupling capacitor, and the supply current leaves the 1% band for 0.2 ns (1.22% at most).
The wake figure now takes the supply current averaged over one period of the 32 MHz clock,
which reads 0.10 us there, and a test keeps a 0.2 ns glitch of 5% from moving it.

Operating points with KLU at slow_cold
--------------------------------------

With KLU for every simulation of ``signoff/lna.toml``, ``tran`` at typ took 300 CPU-seconds
in place of 552 with the same figures (its deck run alone on the extracted core), but the operating points of ``loop`` and of the
low-gain kick failed at slow_cold (schematic) ("Transient op failed, timestep too small"). The transient
testbenches now switch to KLU just before each transient, so their operating points stay on
the sparse solver. The IREF trim also stops once IREF is within 10 ppm, after four or five
operating points in place of nine, with the same figures.

Low-gain loop runs with an injection left on
--------------------------------------------

The first low-gain runs of ``loop`` read T2 at 0.94 and T1 near 1, flat from 0.5 to 20 GHz
with a phase near 180 degrees, while K in low gain was 7.8 (typ, schematic). The high-gain
runs end with the current injection into loop 2 still switched on, so the first low-gain run
drove two loops at once. The deck now switches that injection off before the low-gain runs,
which read T1 0.12 and T2 0.37 at typ.

Control logic's sleep current with an ungated EN_REQ synchroniser
-----------------------------------------------------------------

The first routed ``lna_ctrl`` kept the EN_REQ synchroniser on the ungated clock, as the plan
allows. At transistor level (``bench/logic/sleep.sp`` alone at typ) it drew 7.3 uA asleep,
against 3 uA for the whole amplifier at typ. Besides its two flops and the clock gate, the
clock branch held six buffers that the clock tree tool had added, most of them to balance the
ungated synchroniser's latency against the gated flops. OpenSTA's power report at sleep
activity gave 8.55 uA at the slow Liberty corner and 10.85 uA at the fast one with a tree of
buf_2, 11.4 uA at the slow corner with the default buf_4 and 7.2 uA with buf_1, which left the
clock pins too slow. The EN_REQ synchroniser now sits behind the gate too, and the gate's
enable takes EN_REQ directly, as it already took RST_N and GAIN_REQ. CLK then drives the gate
alone, with no buffer, and the logic draws 0.56 uA at typ with its CLK pin (0.43 and 0.47 uA
by OpenSTA).

Icarus simulation used up by the operating points
-------------------------------------------------

With the logic in the ``wake`` testbench through d_cosim, the IREF trim's operating points and
the awake operating point ran the Icarus simulation, which ``libvvp`` can run only once in a
process. The transient then printed "This VVP simulation has already run and can not be
reused", found no ports, and ran with the logic's outputs frozen. The testbench now runs a
single transient, whose own operating point is the awake one: XSPICE gates hold EN high and
FAST and LG low until 1.7 us, while the logic leaves reset and wakes underneath, and the
reference's gate is set by a servo in the operating point and let go 1 ns into the transient.
Three servos failed first (schematic, typ). A voltage servo through an ideal switch that
opened 1 ps into the run stopped the transient with "timestep too small" at 10 fs. Opened at
1 ns over 100 ps, the same servo moved the
gate by 12 mV as the switch opened, so IREF fell 5% and the current before sleep missed the
operating point by 1.9%. A current integrator into the hold capacitor settled where the PMOS's
own gate leakage balanced it, at 0.358 mA, and with more gain it ran away during source
stepping, whose lowered supply cannot deliver the fixed target (the gate at -1.6e8 V). The
servo now drives the gate through a conductance that turns off at 1 ns, bounded by a tanh to
0.4 to 1 V below the supply. IREF is within 2 ppm in the operating point and moves 0.02% as
the servo lets go.

d_cosim's ports and time
------------------------

The first d_cosim runs never moved an output. The Icarus shim maps the instance's first input
onto the left bit of the module's first vector, so CLK reached GAIN_REQ's pin, and a module
without a timescale gave the shim no time to step. ``bench/logic/lna_ctrl_cosim.sv`` wraps the
design with vectors indexed from 0 on the left and its own timescale.

Cost of the logic in the wake testbench
---------------------------------------

The 32 MHz clock's edges set the transient's step, so ``wake`` took 30,000 points and 341 s
at typ on the extracted core, against 1,800 points and 40 s with the controls from sources.
ngspice's xtrtol of 7 in place of the 1 that XSPICE devices impose took it only to 305 s, and
was not kept. The clock now stops with DVDD, and the sequence is 2.8 us shorter, which leaves
207 s. The routed logic at transistor level (934 MOSFETs) in the same transient took the
schematic run from 32 s to more than 6 minutes before it was stopped, so the logic's sleep
current comes from its own short run of 12 clock periods, 27 s a corner.

Unknown outputs read where there were none
------------------------------------------

The first reset test counted every sample as unknown, with the outputs printed as 0000:
Icarus's ``$isunknown`` returned true on known values. The test now takes the XOR of the four
outputs, which is X where any of them is X or Z. Its next run counted two unknown samples
because it released RST_N with the requests still unknown, when an output may rightly follow
an unknown request. The requests now become known one cycle before the release, and stay
unknown through the reset itself.

Records that stopped reading the new runs
-----------------------------------------

After the split into two top levels, ``make crossings`` failed every row of ``sp``, ``stab``
and ``noise`` with "table.md holds ... in its place". The record listed a file's own rows
before those of the file it includes, while signoff lists the included (locked) rows first,
and the margin rows of ``lna`` were the first project rows on those testbenches. The record
now puts the included rows first, and a test holds the order. ``make yield`` then failed with
"run.sp sets no seed" on every sample: signoff writes ``gminsteps=0`` on the same ``.option``
line as the seed since that option went into ``signoff/lna.toml``, and the record read the
seed only from a line of its own. It now reads the seed among other options, with tests for
both orders. Neither record had run since those changes.

K below 1 with the resistors high against fast, cold transistors
----------------------------------------------------------------

The crossings kept the kit's resistors at the transistors' own corner, so the two damping
rppds (252 ohm across the load, 81 ohm across Lp2) never sat at wcs against ff. At ff, -40 C,
1.32 V with res, cap and hbt at wcs and every lumped part 10% high, the stab testbench gave K
of 0.893 at 11.0 GHz on ``lna`` (extracted core, ``signoff sim crossings/lna.toml stab
--corner fast_cold_res_high_passives_high``). The rppd's sheet is 22% higher at wcs than at
bcs, and with both resistors at their bcs length K was 1.04. That crossing now stays in
``crossings/lna.toml``.

Shorter rppds cost gain: both 20% shorter gave K 1.04 for 0.26 dB less S21 at that crossing
(stab testbench), and ``lna_gs`` had 0.14 dB of high-gain S21 to spare at slow_hot. The rsil's
+3100 ppm/K lowers its resistance by a fifth at -40 C, where the gain is highest, and raises
it at 85 C, where S21 is least. Its trials were copies of the sign-off runs' decks with the
resistors edited (extracted core), at the sign-off corners and the listed crossings:

* Both resistors as rsil of the same value: K 1.01, and S11 of ``lna`` at slow_cold with L
  high and k low 0.12 dB worse (-7.76 dB), a listed miss worsened by over a tenth. Lp2's rsil
  alone left K at 0.90. Not kept.
* The load's alone at 252 ohm: K 1.00.
* The load's at 203 ohm (w 1 um, l 28 um), the first attempt through ``make crossings``: K
  1.13, but high-gain S21 of ``lna_gs`` at slow_hot_passives_high fell from 10.02 to
  9.99 dB, a row that held. Not kept.
* The load's at 211 ohm (l 29.5 um), kept: ``make crossings`` gives K 1.098 on ``lna`` and
  1.17 on ``lna_gs`` in high gain at the new crossing, the least of every crossing. Every row
  that held still holds, and every listed miss moved by 0.01 dB or less or improved: S11 at
  slow_cold with L high and k low is -7.99 dB on ``lna`` and -8.07 dB on ``lna_gs``, which
  now meets it.
