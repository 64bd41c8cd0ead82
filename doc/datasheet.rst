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

Three controls from your logic's supply domain (DVDD) select the mode. In low gain a shunt at
the output takes about two thirds of the output current away from the mixer, about 10 dB less
gain with the input still matched. Asleep, the reference current's path is opened and the
input device's gate is held at VSS, so the amplifier draws leakage only. A fast start wakes
it within about 0.2 us, against the bias filter's 25 to 40 us.

Block diagram
=============

The switches of the sleep and the fast start sit in the core beside MB and Rf: one in series
with IREF, pull-downs from the mirror node and from BIAS to VSS, and a transmission gate across
Rf. They are not drawn in the diagram.

The bond wire (Lbond) and the pad capacitance (Cpad) belong to the package and are not part of
the IP. Every figure in this datasheet is taken with a 500 pH bond wire and a 150 fF pad in
place, and with the mixer's common-gate input device as the load.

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
                                                                        across Lp2)  |       gain step (10 pF, rppd, switch on LG) -- VSS
                                                                                     Lload || 250 ohm -- VDD

Ports
=====

The IP is the subcircuit ``lna`` (RFIN RFOUT IREF EN FAST LG DVDD VDD VSS).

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
     - High: low gain. It may change at any time while the amplifier is awake.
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
     - On-chip ground of M1's sources, the mirror, the notch, the gain step and the decoupling
       capacitor. It reaches the board through bond wires.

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
   * - low gain
     - 1
     - 0
     - 1
     - A 10 pF MIM, an rppd and an NMOS switch from the output node to VSS, about 14 ohm in
       all at typ and 12 to 17 ohm over the corners (``step`` testbench, extracted), take about
       two thirds of the output current away from the mixer.

Each control enters a driver in the VDD domain (``ctrl_driver``), a NAND of the control with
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
before the gain switching was added (``make iref-ends``): S21 is 13.87 and 13.98 dB, S11
-9.62 and -9.77 dB, NF 2.06 dB, K 1.47 and 1.48 and the supply rejection 36.4 and 36.6 dB.

Note that the corners outside sign-off are not all met. With the gain step in place, S21 falls
to 9.68 dB at slow_hot with the couplings 10% high and the inductors, Q and MIMs 10% low, and
to 9.89 and 9.98 dB at two more slow_hot crossings. With the inductors and Q 10% high and the
couplings and MIMs 10% low, S11 rises to -7.57 dB at slow_hot and -7.98 dB at slow_cold, and the
gain step falls to 7.90 dB at slow_hot (``signoff sim crossings/lna.toml sp lg``, extracted
core and gain step). The Crossings record holds every figure of all six testbenches from
before the variant, and the design failures explain what is left.

Electrical characteristics
==========================

Every figure in the table comes from the whole ``signoff run signoff/lna.toml`` that ``.ci/run``
made in a fresh clone of the commit "Add the review of the control logic to the design review, and say when READY is valid", which ended SIGNOFF PASS (every binding row met at
the four corners and all four planted faults caught). The source column names what was
simulated. The extracted core is Magic's capacitance extraction of the drawn core (M1, M2, MB,
Rf, Cf and the switches) and of the drawn gain step, with the kit's RF transistors finger by
finger, the lumped parts and the control drivers' schematic around them, and 20 fF on each route
from the core to a lumped part. Stretch rows are printed and gate nothing. You regenerate the
table after a whole sign-off run with ``python3 -m measure.datasheet --table build/signoff/lna``.

.. include:: characteristics.rst

Typical curves
==============

The curves come from ``signoff sim signoff/lna.toml sp lg stab noise psrr model --samples 0
--out build/datasheet -j 4`` on the commit "Share the layout scripts' drawing primitives, grid
and layers with the PCell loader in layout/kit.py", on the extracted core and gain step at the
four corners. That commit holds the circuit of the sign-off run above. They are drawn by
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

In low gain the step is 8.26 to 11.22 dB from 3.5 to 8 GHz over the four corners (9.40 to
11.01 dB at typ), the input match is -9.60 dB or better and the noise figure 7.02 dB at most,
set mostly by the mixer's own noise behind the reduced gain. The shunt changes the current that
the transformer primaries carry, so both loops have their own rows in low gain: T1 reaches 0.18
and T2 0.42 at fast_cold, K stays above 7 and \|Δ\| below 0.80, and a kick in low gain at
fast_cold decays to -95.4 dB within 10 to 40 ns. Asleep, S21 is at most -24.7 dB from 3.5 to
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

Control logic
=============

``lna_ctrl`` (``rtl/lna_ctrl.sv``) sequences EN, FAST and LG from your requests and your
32 MHz clock, in the DVDD domain. Each request passes a two-stage synchroniser, and every
output comes from a flop. Every flop sits behind one clock gate that opens only while a flop
would change, so asleep, and awake once READY is high, only the gate's latch takes the clock.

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
edge (``make gain-change``, extracted core).

Asleep, the logic draws 0.52 to 0.61 uA over the four corners at transistor level, with the
clock running (``wake`` testbench). The stock OpenROAD flow routes it in 78 cells and
1,397 um², with a setup slack of 1.649 ns at the kit's slow Liberty corner and a hold slack of
0.101 ns at the fast one, both with a 5% derate and no routing or antenna violation (``flow``
testbench, ``flow/run.sh``). These figures and the times in the table above are from the
sign-off run named under Electrical characteristics, with the amplifier's core and gain step
extracted.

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
- the extracted gain step, switched off, as a one-port at the output node;
- every MIM capacitor and rppd resistor of the IP, for its value at the corner.

The model serves high gain only. The control drivers and the control levels only hold the
switches' gates, so they are left out of its network, and the core and gain-step blocks are
simulated with their gates tied as in high gain.

The model is a netlist reader and a nodal solver, not a set of the design's own relations. It
reads the IP's and the testbenches' netlists and turns each inductor, transformer, bond wire and
pad into the admittance of its subcircuit's elements, so a change of a value in a netlist moves
the model too. The network is wired from the same netlists and solved by nodal analysis for S21,
S11 and the noise factor into the mixer, and for K with 50 ohm at RFOUT.

At 6 GHz the model's S21 lies within 0.09 dB of the transistors' at every corner (model
testbench on the extracted core, in the sign-off run named under Electrical characteristics).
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
(``build/views/lna_CORNER_model.s2p`` and ``build/views/lna_CORNER.s2p``).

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

Two records are too long for CI. They run as make targets on the extracted core at typ, and
each names its own run.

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
with Magic and netgen, and one row of its own.

The core (M1, M2, the mirror device MB, Rf, Cf and the five switches of the sleep and fast
start) is the subcircuit ``lna_core`` (G BIAS X D IREF ENB FAST FASTB VDD VSS: M1's gate, the
filtered bias node, the cascode node, M2's drain, the IREF pin, the controls and the supplies),
checked by ``signoff run signoff/lna_core.toml`` with its transconductance into 50 ohm at
6 GHz. Its run in the CI run named under Electrical characteristics ended SIGNOFF PASS with a
core of 229 by 52 um (11,987 um² from Magic, ``lna_core.area_um2``) and 258 fF of extracted
wiring capacitance. The switches sit between MB and Rf, and their control lines run along the
lower edge to the right-hand edge, away from G, X and D.

The gain step (a 10 pF MIM in two units, a 34 um rppd and an 80 um NMOS switch in 2.5 um
fingers) is the subcircuit ``lna_step`` (OUT LG VSS), checked by ``signoff run
signoff/lna_step.toml``, 76 by 103 um (7,850 um²). Its row, at most 60 fF added at OUT with
the switch off, is not met: the extraction gives 159 to 162 fF, most of it the MIM's bottom
plate and the wide switch, seen through the MIM. The design failures give the attempts, and
the row stands in the pending list.

The transformers, the load inductor, the notch and the MIM capacitors outside the two blocks
are lumped parts with a stated Q and are not drawn, so their area is in neither figure. The
control drivers are not drawn yet and are simulated from their schematic.

.. image:: lna_core_layout.png
   :alt: layout of lna_core

.. image:: lna_step_layout.png
   :alt: layout of lna_step, the two MIM units above the rppd and the switch
