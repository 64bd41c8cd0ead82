================
SPANLO datasheet
================

SPANLO is a low-noise amplifier for the 3.5 to 8 GHz band of an ultra-wideband receiver, on
IHP SG13G2 at 1.2 V. It gives at least 10 dB of power gain into the common-gate input of the
mixer on the same die, and a notch at its input holds GPS L1 (1.575 GHz) at least 20 dB below
the in-band gain. The gain comes from one cascode. A weakly coupled transformer (T1) feeds the
output current back to the gate as a negative loop, which sets the 50 ohm input match. A second
transformer (T2) closes a positive loop around the input device alone, which raises its
transconductance with no extra current. The input device is biased from your reference current
by a 1:36 mirror, through an RC filter that keeps supply ripple off its gate.

Controls from your logic's supply domain (DVDD) select the mode. Asleep, the reference
current's path is opened and the input device's gate is held at VSS, so the amplifier draws
leakage only. A fast start wakes it within about 0.2 us, against the bias filter's 25 to
40 us. The gain-switched top level adds a low-gain mode, in which a shunt at the output takes
about two thirds of the output current away from the mixer, about 10 dB less gain with the
input still matched.

Top levels
==========

The IP comes as two top levels built from the same blocks, and you instantiate one of them.

.. list-table::
   :header-rows: 1
   :widths: 10 22 32 36

   * - Top level
     - Ports
     - Blocks
     - Judged by
   * - ``lna``
     - RFIN RFOUT IREF EN FAST DVDD VDD VSS
     - ``lna_core`` with the switches of the sleep and the fast start, two control drivers (EN
       and FAST) and the lumped parts
     - the specification's locked rows, and the margin targets at the four corners: S21 at
       least 11 dB from 3.5 to 8 GHz and at least 10 dB to 9.25 GHz, S11 at most -9.5 dB and
       NF at most 4.0 dB
   * - ``lna_gs``
     - RFIN RFOUT IREF EN FAST LG DVDD VDD VSS
     - ``lna``, the gain step ``lna_step`` at OUT and a third control driver for LG
     - project rows on its high gain at every corner (``gs_s21_min_db`` at least 10 dB,
       ``gs_s11_max_db`` at most -8 dB, ``gs_nf_max_db`` at most 5.0 dB, ``gs_notch_db`` at
       least 20 dB, ``gs_k_min`` above 1, ``gs_delta_max`` below 1, ``gs_t1`` and ``gs_t2`` at
       most 0.5), and the rows of low gain, sleep and wake

Choose ``lna`` unless your receiver needs the gain step. Switched off, the step adds 159 to
162 fF at the output node, which costs ``lna_gs`` about 1.4 dB of S21 at 8 GHz at slow_hot
(section Cost of the gain step). ``lna_ctrl`` drives either top level, and its LG output is
left open on ``lna``.

``ip/lna.sp`` holds ``lna`` and ``lna_open``, which is ``lna`` with the loop secondaries on ports
of their own (S1 at the gate, S2 at the cascode node) and the output node brought out on OUT,
for the loop testbenches. ``lna`` ties S1 to G and S2 to X. ``ip/lna_gs.sp`` holds ``lna_gs`` and
``lna_gs_open``, which instantiates ``lna_open`` and adds the LG driver, the step and 10 fF on
the LG route. The blocks are these:

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - Block
     - Ports
     - Contents
   * - ``lna_core``
     - G BIAS X D IREF ENB FAST FASTB VDD VSS
     - The drawn core (M1, M2, MB, Rf, Cf and the five switches). Its ports are M1's gate, the
       filtered bias node, the cascode node, M2's drain, the IREF pin, the controls in the VDD
       domain and the supplies.
   * - ``lna_step``
     - OUT LG VSS
     - The drawn gain step: the output node, its switch's gate in the VDD domain, and ground.
   * - ``ctrl_driver``
     - IN DVDD OUT OUTB VDD VSS
     - One control into the VDD domain, a NAND of IN with DVDD followed by an inverter.
   * - ``lna_ctrl``
     - CLK RST_N EN_REQ GAIN_REQ EN FAST LG READY
     - The control logic in the DVDD domain (section Control logic).

Each testbench holds one amplifier and one reference current trimmed through its own source,
so a testbench can't switch between the top levels.

.. list-table::
   :header-rows: 1
   :widths: 24 14 62

   * - Testbench
     - Circuit
     - Figures
   * - ``sp``
     - ``lna``
     - S21, S11 and L1 rejection, and S21 in 20 mismatch samples at typ
   * - ``stab``, ``noise``, ``psrr``
     - ``lna``
     - K and \|Δ\|, the noise figure, and the supply rejection at M1's gate
   * - ``idle``, ``tran``
     - ``lna``
     - idle power, bias settling, the ringdown after a kick and the 6 GHz tone after power-up
   * - ``loop``
     - ``lna_open``
     - the T1 and T2 return ratios
   * - ``model``
     - ``lna``
     - the Python model's rows (section Model)
   * - ``lg``
     - ``lna_gs``
     - high gain from 0.5 to 20 GHz with the mixer, so that S21 at 1.575 GHz and the in-band
       least come from one sweep, then low gain and asleep
   * - ``stab_gs``, ``noise_gs``, ``loop_gs``
     - ``lna_gs``, ``lna_gs_open``
     - K, \|Δ\|, the noise figure and the loop return ratios, each in high and in low gain
   * - ``kick_lg``
     - ``lna_gs``
     - the ringdown after a kick in low gain, at fast_cold alone
   * - ``wake``
     - ``lna_gs``
     - the sleep and wake rows with the control logic acting. ``lna_gs`` is the superset, so its
       sleep current bounds that of ``lna``, which has one driver less and no step.
   * - ``gain_change``
     - ``lna_gs``
     - a record, not a row (section Long records)
   * - ``driver``
     - ``ctrl_driver``
     - the driver's static current and output levels. It stays on the driver alone, because its
       static current can't be read beside an awake amplifier.
   * - ``core``, ``step``
     - ``lna_core``, ``lna_step``
     - each drawn block's own row (section Layout)

Block diagram
=============

The switches of the sleep and the fast start sit in the core beside MB and Rf: one in series
with IREF, pull-downs from the mirror node and from BIAS to VSS, and a transmission gate across
Rf. They are not drawn in the diagram.

The bond wire (Lbond) and the pad capacitance (Cpad) belong to the package and are not part of
the IP. Every figure in this datasheet is taken with a 500 pH bond wire and a 150 fF pad in
place, and with the mixer's common-gate input device as the load. RFOUT is on the mixer's side
of Cout, so the mixer's source connects to RFOUT directly and needs no series capacitor.

::

                         pad node                    gate
   port 1 -- Lbond --+------ RFIN --- Cin ---+------ G ------------+
    50 ohm          Cpad      |              |                     |
                     |      Lnotch          Ls1 (T1 secondary)    M1 (12 x 9 fingers) -- VSS
                    VSS       |              |                     | drain
                            Cnotch          BIAS -- Rf -- MB       X -- Ls2 (T2 secondary) -- Cb2 -- VSS
                              |              |        (IREF)       |
                             VSS            Cf -- VSS             M2 (8 x 8 fingers, gate at VDD)
                                                                   | drain
                                                                   D -- Lp2 -- Lp1 --+-- OUT -- Cout -- RFOUT -- mixer input
                                                                       (81 ohm       |        |
                                                                        across Lp2)  |       lna_gs only: gain step (10 pF, rppd, switch on LG) -- VSS
                                                                                     Lload || 210 ohm (rsil) -- VDD

Ports
=====

The ports of ``lna`` are RFIN RFOUT IREF EN FAST DVDD VDD VSS, in this order, and ``lna_gs``
adds LG after FAST.

.. list-table::
   :header-rows: 1
   :widths: 10 14 24 52

   * - Port
     - Direction
     - DC level
     - Description
   * - RFIN
     - input
     - 0 V, set outside
     - RF input at the pad node. Cin and the notch capacitor block DC, so the IP draws no DC
       current here and needs no bias at the pad.
   * - RFOUT
     - output
     - that of the mixer input
     - Output current into the mixer's common-gate input, AC-coupled inside the IP by Cout.
       Connect the mixer device's source to RFOUT directly, with no series capacitor of its own.
   * - IREF
     - current input
     - one gate-source voltage of MB above VSS, plus about 40 mV
     - Reference current into the mirror device MB, 0.44 mA, sourced from VDD by the
       microcontroller's bias generator. It passes a PMOS switch, whose drop is 40 to 45 mV at
       the slow corners, so the IREF pin sits at up to 0.85 V there. Asleep, the switch is open
       and the pin rises to your source's own supply, never above it.
   * - EN
     - input, DVDD domain
     - 0 or DVDD
     - High: awake. Low: asleep.
   * - FAST
     - input, DVDD domain
     - 0 or DVDD
     - High: the bias filter's resistor is bypassed, so the bias settles in tens of ns. Raise
       it with EN and lower it 1 us (32 cycles of a 32 MHz clock) later.
   * - LG
     - input, DVDD domain
     - 0 or DVDD
     - ``lna_gs`` only. High: low gain. It may change at any time while the amplifier is
       awake.
   * - DVDD
     - supply
     - 1.08 to 1.32 V
     - Your logic's supply, which the controls are referred to. It is independent of VDD and
       draws only leakage. With DVDD at 0 V the amplifier sleeps, whatever the controls do.
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - Supply of the load, the cascode's gate, the control drivers and the decoupling
       capacitor. It reaches the board through bond wires.
   * - VSS
     - ground
     - 0 V
     - On-chip ground of M1's sources, the mirror, the notch, the decoupling capacitor and, in
       ``lna_gs``, the gain step. It reaches the board through bond wires.

Modes
=====

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 54

   * - Mode
     - EN
     - FAST
     - LG
     - What the circuit does
   * - asleep
     - 0
     - 0
     - 0
     - IREF's path is open, the mirror gate and the bias node are held at VSS, and M1 and M2
       are off.
   * - waking
     - 1
     - 1
     - either
     - A transmission gate across Rf lets Cf charge straight from the mirror, so the bias
       settles in tens of ns. Hold FAST high for 1 us.
   * - high gain
     - 1
     - 0
     - 0
     - The specification's rows.
   * - low gain (``lna_gs``)
     - 1
     - 0
     - 1
     - A 10 pF MIM, an rppd and an NMOS switch from the output node to VSS, about 14 ohm in
       all at typ and 12 to 17 ohm over the corners (``step`` testbench, extracted), take about
       two thirds of the output current away from the mixer.

Each control enters a driver in the VDD domain (``ctrl_driver``, two in ``lna`` and three in
``lna_gs``), a NAND of the control with
DVDD itself followed by an inverter. A DVDD-domain high therefore turns the driver's output
fully on whether DVDD sits above or below VDD, and a dead DVDD reads as low, which puts the
amplifier to sleep. Each driver draws at most 7.5 nA in either state (fast_cold, with DVDD
at 1.08 V and VDD at 1.32 V).

Operating conditions
====================

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 10 26

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - Supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
     -
   * - Logic supply DVDD
     - 1.08
     - 1.2
     - 1.32
     - V
     - independent of VDD
   * - Temperature
     - -40
     - 27
     - 85
     - °C
     -
   * - Reference current IREF
     - 0.418
     - 0.44
     - 0.462
     - mA
     - 5% tolerance
   * - Source impedance
     -
     - 50
     -
     - ohm
     - through the bond wire and pad

The load is the mixer's common-gate input on the same die, an sg13_lv_nmos biased for an input
resistance of about 50 ohm and referenced to the LNA's on-chip VSS.

The amplifier is signed off at four corners. The resistors, MIM capacitors and bipolar devices
of the PDK take their own worst-case (wcs) or best-case (bcs) models at the slow and fast
corners. DVDD sits at the other end of its range from VDD at the slow and fast corners (1.32 V
at slow_hot and slow_cold, 1.08 V at fast_cold) and at 1.2 V at typ, so both pairings of the
two supplies are signed off.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Transistors
     - VDD
     - Temperature
     - Passives
   * - typ
     - tt
     - 1.2 V
     - 27 °C
     - typical
   * - slow_hot
     - ss
     - 1.08 V
     - 85 °C
     - wcs
   * - slow_cold
     - ss
     - 1.08 V
     - -40 °C
     - wcs
   * - fast_cold
     - ff
     - 1.32 V
     - -40 °C
     - bcs

The ends of IREF's tolerance (0.418 and 0.462 mA) were run at slow_cold on the extracted core
and gain step, on both top levels (``make iref-ends``, after the split into two top levels and
before the load's damping became an rsil; not rerun since).
For ``lna``, S21 is 13.86 and 13.98 dB, S11 -9.62 and -9.78 dB, NF 2.06 dB, K 1.47 and 1.48
and the supply rejection 36.7 and 36.9 dB. For ``lna_gs`` in high gain, S21 is 12.61 and
12.73 dB, S11 -9.48 and -9.64 dB, NF 2.15 dB, L1's rejection 36.1 and 35.4 dB and K 1.55 and
1.57. In low gain the step is 8.68 to 10.20 dB, S11 -10.19 and -10.37 dB, NF 4.66 and 4.61 dB
and K 7.13 and 7.03, and asleep S21 is -24.7 dB at both ends. Every row holds at both ends.

Note that the corners outside sign-off are not all met. ``make crossings`` ran every testbench
of both top levels at the fourteen crossings (extracted core and gain step), and the Crossings
record holds every figure. The kit's resistors sit at the transistors' own corner (wcs with ss,
bcs with ff, typical at fast_hot) at every crossing but fast_cold_res_high_passives_high, which
puts them at wcs against fast, cold transistors with every other passive high. K is least
there: 1.10 on ``lna`` and 1.17 on ``lna_gs`` in high gain. On ``lna`` every S21 and NF crossing
holds (S21 10.44 dB and NF 4.75 dB at worst, both at slow_hot with the couplings 10% high and
the inductors, Q and MIMs 10% low), and S11 misses at slow_hot and slow_cold with the inductors
and Q high and the couplings and MIMs low (-7.39 and -7.99 dB). On ``lna_gs`` the gain step's
capacitance takes high-gain S21 at slow_hot to 9.69, 9.89 and 9.98 dB at three crossings, S11
to -7.56 dB at slow_hot with the inductors high and the couplings low, the gain step to
7.90 dB and the low-gain NF to 8.03 dB. Each miss stands in ``signoff/pending`` with its
figure, and the design failures explain what is left.

Electrical characteristics
==========================

Every figure in the table comes from the whole ``signoff run signoff/lna.toml`` that ``.ci/run``
made in a fresh clone of the commit "Damp the load with an rsil, whose resistance falls when
cold, so that K stays above 1 with the resistors high against fast, cold transistors", which
ended SIGNOFF PASS (every binding row, both stretch rows and the margin rows of ``lna`` met at
the four corners, and all four planted faults caught: fast_after_ready with 14,209 differing
comparisons, mirror_ratio at 24.67 mW, t1_polarity at 0.84 and cascode_instances at
1.58 dB). The rows of the specification, the margin rows and the model
rows are those of ``lna``, and the rows named gs, lg, sleep and wake are those of ``lna_gs``.
The source column names what was
simulated. The extracted core is Magic's capacitance extraction of the drawn core (M1, M2, MB,
Rf, Cf and the switches) and of the drawn gain step, with the kit's RF transistors finger by
finger, the lumped parts and the control drivers' schematic around them, and 20 fF on each route
from the core to a lumped part. The model rows come from the Python model of ``lna`` on that extraction, and the control logic's rows from its RTL in Icarus and its routed
netlist. Stretch rows are printed and gate nothing. You regenerate the table after a whole
sign-off run with ``python3 -m measure.datasheet --table build/signoff/lna``.

.. include:: characteristics.rst

The verdicts hold for the sign-off corners only. The least S21 of the 20 mismatch samples at
typ is that of sample 18. The idle power row reads the settled supply of the ``idle``
testbench, which is the power-up of ``tran`` alone, so the ``mirror_ratio`` fault reruns a short
testbench in place of ``tran``. The supply current of the sleep and wake rows is that of the
bench's VDD source with the DVDD source added, with the reference's PMOS still fed from VDD,
and the sleep rows add the routed logic's current at transistor level (section Control logic).

The same run caught each planted fault on its row:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Fault
     - Failing figure
   * - ``fast_after_ready``
     - FAST falls only after READY rises. The RTL differed from its reference model on 14,209
       comparisons.
   * - ``t1_polarity``
     - T1 return ratio 0.84 at fast_cold
   * - ``mirror_ratio``
     - idle power 24.67 mW
   * - ``cascode_instances``
     - the model's S21 at 6 GHz 1.58 dB at slow_hot

In the same CI run ``signoff run signoff/lna_core.toml``, the drawn core alone, ended SIGNOFF
PASS, and ``signoff run signoff/lna_step.toml``, the gain step alone, ended SIGNOFF OPEN on its
one row (section Layout).

Typical curves
==============

The curves come from ``signoff sim signoff/lna.toml sp lg stab noise psrr model --samples 0
--out build/datasheet -j 4`` on the commit "Share the layout scripts' drawing primitives, grid
and layers with the PCell loader in layout/kit.py", on the extracted core and gain step at the
four corners. That commit holds the circuit of the sign-off run above, so the high-gain
curves are those of ``lna_gs``. They are drawn by
``python3 -m measure.datasheet build/datasheet``, and ``make datasheet`` runs both. In each plot
the grey band is 3.5 to 8 GHz and the dashed lines are the specification's limits.

S-parameters
------------

S21 and S11 from the sp testbench, with port 1 on the board behind the package and port 2 at
the mixer device's drain (extracted core). The dotted line marks GPS L1.

.. image:: datasheet_sp.png
   :alt: S21 and S11 from 0.5 to 20 GHz at the four corners, extracted core

Gain step
---------

S21 in high gain (solid), in low gain (dashed) and asleep (dotted) at the four corners, with S11
in low gain below, from the ``lg`` testbench (extracted core and extracted gain step). The dashed
lines are the -15 dB isolation asleep and the -8 dB match in low gain. The step is largest near
6 GHz and smallest at 8 GHz, where the output node's own capacitance takes a larger share of
the current.

.. image:: datasheet_lg.png
   :alt: S21 in the three modes and S11 in low gain from 2 to 11 GHz at the four corners

Noise figure
------------

Noise figure from .noise in the noise testbench, with the source resistor at 290 K and the
mixer device's own noise included (extracted core). The dotted line is the stretch limit of
4.0 dB. NF rises steeply below 3.5 GHz, where the input match and the gain fall off.

.. image:: datasheet_nf.png
   :alt: noise figure from 1.5 to 10 GHz at the four corners, extracted core

Stability
---------

Rollett's K of the amplifier alone, with 50 ohm at RFOUT, from the stab testbench (extracted
core). K and \|Δ\| come from an AC analysis, so they would also pass for a circuit that
oscillates inside. The loop testbench (the T1 and T2 return ratios) and the transient kick
(the ringdown row) are what show that neither loop oscillates.

.. image:: datasheet_stability.png
   :alt: Rollett K from 0.5 to 20 GHz at the four corners, extracted core

Supply rejection
----------------

Rejection from the bench supply to M1's gate, from the psrr testbench (extracted core). The
reference PMOS's gate is held from VSS in this testbench, so supply ripple also reaches IREF
through the PMOS. The RC filter (Rf, Cf) is sized to give the rejection on its own from 1 MHz
up, because the rejection of your reference is not known to the IP.

.. image:: datasheet_psrr.png
   :alt: supply to gate rejection from 1 to 100 MHz at the four corners, extracted core

Start-up
========

After the supply is applied, the bias settles to 1% of its final value in 25 us at typ and in
40 us at slow_cold (tran testbench, 1 us supply ramp, extracted core, in the sign-off run named
under Electrical characteristics). The time is set by
the bias filter, so you must allow it before you rely on the gain. The same testbench then
measures the gain of a 6 GHz tone at every corner (the function rows of the table).

Low gain, sleep and wake
========================

Low gain belongs to ``lna_gs`` alone. Sleep and wake are run on ``lna_gs`` only, because its
sleep current bounds that of ``lna``, which has one driver less, and the step's switch is off
asleep. The isolation asleep is measured on ``lna_gs`` alone (``lg``), so ``lna`` has no
figure for it yet.

In low gain the step is 8.26 to 10.83 dB from 3.5 to 8 GHz over the four corners (9.30 to
10.83 dB at typ), the input match is -9.60 dB or better and the noise figure 7.01 dB at most,
set mostly by the mixer's own noise behind the reduced gain. The shunt changes the current that
the transformer primaries carry, so both loops have their own rows in low gain: T1 reaches 0.18
and T2 0.41 at fast_cold, K stays above 7 and \|Δ\| below 0.81, and a kick in low gain at
fast_cold decays to -104.2 dB within 10 to 40 ns. Asleep, S21 is at most -25.1 dB from 3.5 to
8 GHz, from T1's mutual inductance and winding capacitance. All of these come from the
sign-off run named under Electrical characteristics, on the extracted core and gain step.

The ``wake`` testbench runs the control logic (below) in Icarus through ngspice's d_cosim, its
outputs through DAC bridges with 100 ps edges and 1 kohm into the control drivers, from a
32 MHz clock with 100 ps edges through 100 ohm. The logic leaves reset and wakes the amplifier
while the testbench holds the controls awake, so that the transient starts from the awake
operating point. EN_REQ then falls at 2.2 us and rises again at 8.2 us, and DVDD and the clock
stop at 10.7 us with EN still driven high.

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 14 12

   * - Figure
     - typ
     - Worst
     - Limit
     - Unit
   * - Supply current asleep with the clock running, VDD and DVDD, 5.5 us into sleep, IREF's
       source on, the control logic included
     - 0.78
     - 0.87 (slow_hot)
     - 10, and 3 at typ
     - uA
   * - of which the control logic, DVDD and its CLK pin, at transistor level
     - 0.56
     - 0.61 (slow_hot)
     -
     - uA
   * - Time from EN_REQ's rise until the supply current, averaged over one 31.25 ns clock
       period, stays within 1% of the awake operating point
     - 0.25
     - 0.29 (slow_cold)
     - 2
     - us
   * - READY after EN_REQ's rise
     - 1.34
     - 1.34
     - 2
     - us
   * - BIAS against the awake operating point as FAST falls (mean of the 100 ns before)
     - 0.24
     - 0.38 (fast_cold)
     - 1.6
     - mV
   * - Step on BIAS from FAST's fall (means of 100 ns before and 100 to 200 ns after)
     - 0.09
     - 0.11 (fast_cold)
     - 0.5
     - mV
   * - Supply current 5.5 us after DVDD falls to 0 V, EN still driven
     - 0.23
     - 0.28 (slow_hot)
     - 10
     - uA

The current is averaged over one clock period because each driver's edge rings the supply
network for a fraction of a nanosecond: when FAST falls at fast_cold, the instantaneous supply
current leaves the 1% band for 0.2 ns, by 1.2% at most (``wake`` on the schematic). The
awake operating point is checked against the same transient: the current before sleep must
agree with it within 1%, or the testbench prints no figure. While asleep, the reference's
PMOS drives the IREF pin up to VDD, and the pin rises at most 1.9 mV above it (fast_cold), briefly,
as the supply settles after the edge. d_cosim draws no supply current, so the control logic's
share comes from a second run in the same testbench: the routed logic at transistor level
(``ip/lna_ctrl.sp`` on the kit's standard cells), reset, asleep with the clock running, with the
mean of DVDD's current over four clock periods and the charge that the clock driver puts into
its CLK pin. The figures are from the sign-off run named under Electrical characteristics, on
the extracted core and gain step.

Cost of the gain step
=====================

Switched off, the gain step adds 159 to 162 fF at the output node (``step`` testbench on its
extraction), most of it the MIM's bottom plate and the wide switch, seen through the 10 pF MIM.
In the sign-off run named under Electrical characteristics the least S21 from 3.5 to 8 GHz at
slow_hot is 11.55 dB on ``lna`` and 10.15 dB on ``lna_gs``, and S11 -9.05 and -8.93 dB. When
the step was added to the one amplifier there was then, the stretch row to 9.25 GHz fell from
10.16 to 8.59 dB (the CI run that the README names for those rows of ``lna_gs``). The
specification's 10 dB and -8 dB still hold on ``lna_gs``, but the margin
that the design aimed for (S21 of 11 dB and S11 of -9.5 dB at every sign-off corner) does not.
A plain 160 fF capacitor in the step's place gives the same loss within 0.1 dB, and the same
step at RFOUT gives 10.11 dB, so the capacitance sets the loss and the place does not. The
attempts to lower it are in the design failures (section Gain step off-state capacitance).

The product was therefore split into the two top levels. ``lna`` leaves the step out and carries
the margin targets, and ``lna_gs`` keeps it and is judged against the specification's limits.
Both share every lumped part, so a retune of one moves the other. At the match S21 scales with
Rin/(Rs + Rin), and a 10% lower Rin costs ``lna_gs`` about 0.47 dB at every frequency, more than
its 0.15 dB of margin at slow_hot. A retune of a shared part must therefore also hold
``gs_s21_min_db`` at slow_hot.

Control logic
=============

``lna_ctrl`` (``rtl/lna_ctrl.sv``) sequences EN, FAST and LG from your requests and your
32 MHz clock, in the DVDD domain. It is synthesisable SystemVerilog, placed and routed by the
stock OpenROAD flow for ihp-sg13g2 (``flow/run.sh``, ``make flow``). Its routed netlist at
transistor level, with DVDD and VSS as its supplies, is ``ip/lna_ctrl.sp``, which ``make
logic-netlist`` routes and copies into ``ip/`` after you change the RTL or the flow. Each
request passes a two-stage synchroniser, so an output follows its request on the second or
third rising edge of CLK, and every output comes from a flop. All 16 flops sit behind one
clock gate that opens only while a flop would change. Asleep, and awake with READY high and no
request changing, only the gate's latch takes the clock. The requests and RST_N reach the gate's
enable directly, so that the gate can open for them.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - CLK
     - input
     - Your 32 MHz clock, 0 to DVDD.
   * - RST_N
     - input
     - Low clears every output at once. The logic restarts on the second rising edge of CLK
       after RST_N rises.
   * - EN_REQ
     - input
     - High asks for the amplifier awake. It needs no timing against CLK.
   * - GAIN_REQ
     - input
     - High asks for high gain, low for low gain. It needs no timing against CLK.
   * - EN, FAST, LG
     - outputs
     - To the amplifier's controls of the same names.
   * - READY
     - output
     - High once a wake has ended, 40 clock periods after EN rises. It is valid from the third
       rising edge of CLK after EN_REQ changes.

A wake runs as follows, counted from the rising edge of CLK that raises EN, 2 to 3 clock
periods after EN_REQ rises.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Event
     - Clock periods
     - In the ``wake`` testbench
   * - EN and FAST rise, LG as GAIN_REQ asks
     - 0
     - 0.07 us after EN_REQ
   * - Supply current within 1% of the awake operating point
     -
     - 0.19 to 0.29 us after EN_REQ
   * - FAST falls
     - 32
     - 1.07 us after EN_REQ
   * - READY rises
     - 40
     - 1.34 us after EN_REQ

EN_REQ's fall clears EN, FAST, LG and READY 2 to 3 periods later, at any point of a wake, so a
wake cut short never raises READY. Keep EN_REQ low for at least three clock periods to end a
wake, and read READY from the third rising edge after you change EN_REQ, because until then it
can still show the state before the change. A change of GAIN_REQ while awake reaches LG 2 to 3
periods later and leaves READY high, because the 6 GHz gain settles within 0.67 ns of LG's
edge (``make gain-change``, extracted core). RST_N's fall clears every output at once, without
a clock edge, and the amplifier sleeps. When RST_N rises with EN_REQ high, the logic wakes the
amplifier 4 to 5 clock periods later, as from sleep.

The times in the table above come from the ``wake`` testbench of the sign-off run named under
Electrical characteristics, on the extracted core and gain step. The logic runs there in Icarus
through ngspice's d_cosim, its outputs pass DAC bridges with 100 ps edges into the control
drivers, and EN_REQ rises 0.3 clock periods after a rising edge of CLK.

``make logic`` runs the logic's two Icarus testbenches. ``bench/logic/lna_ctrl_tb.sv`` compares
the RTL with a reference model written beside it (``bench/logic/lna_ctrl_ref.sv``) at every
cycle of directed sequences and of 100,000 seeded random cycles, and counts the cycles on which
they differ. The directed sequences include the three hazards of EN_REQ dropped during the wake
count, RST_N while awake and a gain change during the count. ``bench/logic/lna_ctrl_reset_tb.sv``
starts with every flop unknown, asserts RST_N with the requests unknown, and counts the samples
at which any output is unknown. Both print zero.

The flow times the routed logic at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners with a 5% derate, with the flow's one parasitic extraction at both. It routes
78 cells (fill cells left out) in 1,397 um² with no routing or antenna violation, a setup
slack of 1.649 ns at the slow corner and a hold slack of 0.101 ns at the fast one. Its power
report at sleep activity, with the gate shut, gives 0.43 uA at the slow corner and 0.47 uA at
the fast one. The sleep rows take the logic's share from a transistor-level run of
``ip/lna_ctrl.sp`` at each corner instead (``bench/logic/sleep.sp``, run by the ``wake``
testbench), 0.52 to 0.61 uA with the clock running and the current into the CLK pin counted.

The logic's rows run once, because no corner of the transistors bears on them. In the sign-off
run named under Electrical characteristics they read as follows.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Row
     - Limit
     - Figure
   * - Cycles on which the RTL differs from its reference model
     - 0
     - 0 of 100,785
   * - Unknown outputs from RST_N's assertion on
     - 0
     - 0 of 314 samples
   * - Routing violations, antenna violations
     - 0
     - 0, 0
   * - Setup slack at the slow Liberty corner, 5% derate
     - at least 0 ns
     - 1.649 ns
   * - Hold slack at the fast Liberty corner, 5% derate
     - at least 0 ns
     - 0.101 ns
   * - Cells, fill left out
     - at most 200
     - 78
   * - Flops clocked with the gate shut
     - at most 2
     - 0
   * - Lines in which ``ip/lna_ctrl.sp`` differs from the netlist just routed
     - 0
     - 0

A gain change while the amplifier carries a signal settles within a nanosecond, as the record
of ``make gain-change`` under Long records shows.

Model
=====

The Python model (``model/``, run as the ``model`` testbench of ``signoff/lna.toml``) solves the
amplifier's small-signal network with both transformer loops. At each corner it first runs the
whole circuit (the ``sp`` testbench on the extracted core) and saves the operating point of the
core's pins. Then it simulates the blocks alone at that point:

- the extracted core as a five-port at G, BIAS, X, D and VDD, whose port admittances come from AC
  runs and whose port noise currents, with their correlations, come from 25 noise runs;
- the mixer input as a two-port at its input and drain;
- every MIM capacitor and poly resistor (rppd, rsil) of the IP, for its value at the corner.

The model serves ``lna`` only, whose testbenches (``sp`` and ``stab``) it reads. It does not
model ``lna_gs`` in either gain yet. The control drivers and the control levels only hold the
switches' gates, so they are left out of its network, and the core block is simulated with its
gates tied as when awake.

The model is a netlist reader and a nodal solver, not a set of the design's own relations. It
reads the IP's and the testbenches' netlists and turns each inductor, transformer, bond wire and
pad into the admittance of its subcircuit's elements, so a change of a value in a netlist moves
the model too. The network is wired from the same netlists and solved by nodal analysis for S21,
S11 and the noise factor into the mixer, and for K with 50 ohm at RFOUT.

At 6 GHz the model's S21 on ``lna`` lies within 0.05 dB of the transistors' at every corner
(model testbench on the extracted core, in the sign-off run of ``lna`` named in the README's
Results). With the gain step in place it was within 0.09 dB (the sign-off run named under
Electrical characteristics).
The table below compares the whole curves at the four corners, from the runs of the Typical
curves below: the model's S21 and S11 against the sp testbench, its NF against the noise
testbench and its K against the stab testbench. The model row of the characteristics table
holds the agreement at 6 GHz within 1 dB, and the model's own S21 at 6 GHz must be at least
10 dB at every corner. The planted fault with two of M2's eight instances takes that figure to
1.4 dB at slow_hot in the same sign-off run, because the cascode node falls below M1's
saturation voltage, and the row fails.

.. include:: model_agreement.rst

The model also applies its S21 to a 3 to 11 GHz pulse with a Hann-shaped spectrum. The
ringing row is the largest envelope peak after the main lobe, against the main lobe, and the
group-delay row is the spread of the group delay from 3.5 to 8 GHz. Neither gates sign-off.
The group delay is longest near the band's lower edge, where the input network's high-pass and
the notch turn the phase (last column of the table above). ``make views`` writes
the model's and the transistors' S-parameters at every corner as Touchstone files
(``build/views/lna_CORNER_model.s2p`` and ``build/views/lna_CORNER.s2p``), which are built and
not committed.

The first plot sets the model (dashed) over the transistors (solid) at the four corners: S21
and S11 from the sp testbench and NF from the noise testbench, all on the extracted core. At
this scale the two lines lie on each other.

.. image:: datasheet_model.png
   :alt: model against the transistors, S21, S11 and NF from 0.5 to 20 GHz at the four corners

The second plot is the pulse: the 3 to 11 GHz input with a peak of 1, and the output through
the modelled S21 at each corner. The ringing after the main lobe is -28.8 dB at typ and -28.3 dB
at worst (fast_cold), and the group delay varies by 129 ps at typ and 142 ps at worst
(fast_cold), in the sign-off run named under Electrical characteristics.

.. image:: datasheet_pulse.png
   :alt: 3 to 11 GHz pulse and the modelled output at the four corners

Long records
============

Two records are too long for CI. They run as make targets on the extracted core at typ, and each
names its own run. Both, and the gain change below, were run before the load's damping became
an rsil, and were not rerun after it. ``make yield`` runs ``lna``'s sp testbench in 200 mismatch samples after the
split, and every limit held in all 200 (S21 13.79 dB at least). ``make linearity`` runs each top
level and gain at 6 GHz, after the split into two top levels. ``lna`` compresses by 1 dB at an
input of -13.45 dBm and has an IIP3 of -7.50 dBm. ``lna_gs`` gives -13.36 dBm and -7.63 dBm in
high gain, and -6.71 dBm and +1.11 dBm in low gain, where the gain at 6 GHz is 3.5 dB. The input
stage sets the compression in both gains, so the low-gain mode moves the compression point up by
about 6.7 dB, less than its 10.6 dB step at 6 GHz.

.. include:: yield.rst

.. include:: linearity.rst

Gain change while amplifying
----------------------------

``make gain-change`` sends a -30 dBm 6 GHz tone through the amplifier from the operating point
in high gain, raises LG at 10 ns and lowers it at 30 ns, each through 1 kohm with a 100 ps
edge, and reads the tone's amplitude and the output node's mean one tone period at a time
(``signoff sim records/lna.toml gain_change``, extracted core and gain step, at the four
corners, on the commit "Share the layout scripts' drawing primitives, grid and layers with the
PCell loader in layout/kit.py").

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - Step of the 6 GHz tone at the mixer (dB)
     - 10.56
     - 9.63
     - 9.76
     - 10.94
   * - Time until every later period is within 10% of the new amplitude (ns)
     - 0.50
     - 0.67
     - 0.67
     - 0.50
   * - Largest move of the output node's mean over a tone period (mV)
     - 2.05
     - 1.80
     - 2.42
     - 2.26

The switch's edge moves the output node's mean by 2.4 mV at most, for less than a nanosecond.
The periods are read from the edge on, so the
settling figure is a whole number of tone periods, 0.167 ns each.

Layout
======

Two blocks are drawn, and each is signed off on its own: DRC in the kit's KLayout deck, LVS
with Magic and netgen, and one row of its own. ``layout/lna_core.py`` draws the core and
``layout/lna_step.py`` the gain step. Each places the kit's PCells and wires them with plain
shapes into ``build/gds/`` (``make gds``, pictures by ``make plots``), with the drawing
primitives and the PCell loader shared in ``layout/kit.py``.

The transformers, the load inductor, the notch and the MIM capacitors outside the two blocks
are lumped parts with a stated Q and are not drawn, so their area is in neither figure. The
control drivers (``ip/ctrl_driver.sp``) are not drawn yet, and every testbench simulates them
from their schematic, with 10 fF on each control route.

Core block
----------

The core (M1, M2, the mirror device MB, Rf, Cf and the five switches of the sleep and the fast
start) is the subcircuit ``lna_core``, which both top levels contain. M1's twelve instances
form one row with a dummy finger at each end. MB sits in the middle of that row, as the three
middle fingers of a 9-finger diffusion with three dummy fingers on each side, so the 1:36
mirror sees the same neighbourhood as M1. Every dummy has its gate, source and drain on one net,
which LVS drops. The dummies left of MB are at VSS and those on its right are at MG (the mirror
node), because an odd finger count leaves MG on MB's right-hand strip.

M2 sits directly above M1, and X is a set of short vertical straps between the rows. In M2's
row the sources keep the lower five contacts of each strip and the drains the upper four, so no
D strip faces an X strip. The drains go up on Metal2 only, over the VDD bar on Metal1, to a
Metal2 and Metal3 strap beyond the gate ends, and D leaves that strap on Metal3 and Metal4. The
G bus runs along the far side of M1's row on Metal2.

M1's sources run down on Metal1 into a ptap crossbar under the row, 4 um wide on Metal1 and
3 um wide on Metal2 and Metal3, with a VSS label over it at every M1 instance. Rf is six
straight 25 um rhigh segments and Cf two equal MIM units. BIAS leaves from Cf's top plates on a
12 um TopMetal1 strap, and the Metal3 line from Rf to Cf carries only DC. The kit's NoMetFiller
layer keeps metal fill off the rows and the RF routes. The kit's other nofill layers are not
drawn, because Magic reads them as obstructions, which erase the transistors (Activ) or change
the extracted capacitance (GatPoly and the metals). The filler rules keep active and poly fill
1.1 um from the devices in any case.

The five switches sit between MB and Rf's near end: the 60 um IREF switch (XSI) hanging from
the mirror node's line, the transmission gate across Rf below it, and the two pull-downs, each
PMOS in its own NWell with its own ntap. Their control lines (ENB on Metal2, FAST on Metal4 and
FASTB on Metal5) run along the lower edge to the labels at the right-hand edge, so nothing of
theirs crosses or runs beside G, X or D.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Port
     - Metal
     - Place
   * - G
     - Metal2
     - lower edge
   * - IREF
     - Metal2
     - lower edge
   * - BIAS
     - TopMetal1
     - lower edge, under the gap between Cf's units
   * - X
     - Metal2
     - left edge
   * - VDD
     - Metal2
     - left edge
   * - D
     - Metal4
     - upper edge
   * - VSS
     - Metal3
     - twelve labels along the crossbar
   * - ENB, FAST, FASTB
     - Metal2, Metal4, Metal5
     - right edge

``tests/test_layout.py`` computes the series resistances from the drawn squares and vias with
the maximum sheet, contact and via resistances of the SG13G2 Process Specification (Rev. 1.2,
sections 2.13 and 2.14).

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Path
     - Computed
     - Limit
   * - M1's sources to the VSS labels (strips and contacts 0.116, Via1 and Via2 0.047, along
       the crossbar 0.0005)
     - 0.164 ohm
     - 0.2 ohm
   * - BIAS pin to Cf's top plates
     - 0.008 ohm
     - 0.5 ohm

``signoff run signoff/lna_core.toml`` checks the core alone, with its transconductance into
50 ohm at 6 GHz as its row (``bench/core.sp``, at least 60 mS at every corner). In the CI run
named under Electrical characteristics it ended SIGNOFF PASS, with a core of 229 by 52 um
(11,987 um² from Magic, ``lna_core.area_um2``), 258 fF of extracted wiring capacitance
(``lna_core.wiring_fF``), and a transconductance of 65.7 mS at slow_hot and 83.9 mS at typ.
The planted source-strap fault fails its LVS. In the extraction of the same layout
(``signoff extract signoff/lna_core.toml lna_core``) the wiring holds 40.8 fF on G, 55.2 fF on
X, 18.7 fF on D and 42.5 fF on BIAS, 3.8 fF of it between D and X. The switches added 0.1 fF on
G and 3.5 fF on BIAS, 2.5 fF of that from the control lines.

.. image:: lna_core_layout.png
   :alt: layout of lna_core

Gain step block
---------------

The gain step, in ``lna_gs`` only, is the subcircuit ``lna_step``: a 10 pF MIM in two units
whose top plate faces OUT, a 34 um rppd and an 80 um NMOS switch in 32 fingers of 2.5 um,
76 by 103 um (7,850 um²). ``tests/test_layout.py`` counts 0.336 ohm from OUT to VSS through its
straps and vias, and 0.381 ohm more in the switch's own contacts. ``signoff run
signoff/lna_step.toml`` checks it alone with ``bench/step.sp``, whose one row holds the
capacitance that the step adds at OUT when off to 60 fF. DRC and LVS pass, and the row is not
met: the extraction gives 159 to 162 fF (161.6 fF at slow_hot), most of it the MIM's bottom
plate and the wide switch, seen through the MIM. The design failures give the attempts, and the
row stands in ``signoff/pending``.

.. image:: lna_step_layout.png
   :alt: layout of lna_step, the two MIM units above the rppd and the switch

Verification runs
=================

``.ci/run`` installs make and git and calls ``make setup`` and ``make test``. ``make setup``
installs the Python packages with pip where they are missing, and once everything is installed
it takes well under a second. The run named under Electrical characteristics, in a fresh clone
with an empty HOME and PYTHONDONTWRITEBYTECODE unset, took 164.6 CPU-minutes (9,794 s of user
and 84 s of system time, from ``/usr/bin/time``) and 27.1 minutes on 8 cores, over the budget
of 90 CPU-minutes for both top levels. The same ``.ci/run`` on the commit before the change,
"Remove an empty file that a commit took in by mistake", took 178.4 CPU-minutes on the same
machine the same day, where the previous session had measured 80.2 two commits earlier, with
the same testbenches and only docs changed between them. Run side by side before and after the change, ``tran`` at typ took
502 and 504 s, ``model`` 272 and 267 s and ``loop_gs`` 81 and 81 s, so the change adds no CPU
time and the machine ran the same work about twice as slowly. The overrun stands in
``signoff/pending``. In this run ``tran`` took 570 to 630 s a corner, ``wake`` with the logic
370 to 450 s, ``model`` 290 to 390 s, the low-gain kick 540 s and the flow about 210 s (wall
time of each run folder, with 8 runs at a time).
``tran`` and the low-gain kick solve their transients with KLU.

``make sim`` runs every testbench but the low-gain kick (which runs at fast_cold alone) once at
the typical corner on the extracted blocks and ends with one table of every row. ``make
iref-ends`` runs the ends of IREF's tolerance at slow_cold. ``make crossings`` runs one
``signoff sim`` for each corner that CI leaves out and each testbench, then writes
``doc/crossings.rst`` from the tables that signoff leaves in ``build/crossings/``. ``make -j 2
crossings`` runs two at a time, and ``CROSSINGS=fast_hot CROSSING_BENCHES="sp stab"`` narrows
them. ``python3 -m measure.crossings`` rebuilds the record from those folders without running
again. ``python3 -m measure.post BENCH`` turns one testbench's data into its figures, and
``python3 -m measure.wake_bench`` is the ``wake`` command testbench.

Besides the testbenches, ``bench/`` holds the package, the mixer input, the reference current,
the control levels and the IREF trim that every testbench shares (``trim.sp``). Under
``bench/logic/`` are the logic's Icarus testbenches, its reference model and its sleep
testbench at transistor level. ``sizing/`` holds the gm/ID tables from ngspice (``gmid.py``)
and the device sizes (``size_lna.py``). ``signoff/`` holds ``lna.toml`` with the locked limits
that it includes, ``lna_core.toml``, ``lna_step.toml`` and the pending list. ``crossings/`` and
``records/`` hold the configurations of the corners that CI leaves out and of the long records.
``flow/`` holds the stock flow's settings, constraints and script, and the writer of the
logic's SPICE netlist.
