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

Block diagram
=============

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
                                                                       (81 ohm       |
                                                                        across Lp2)  Lload || 250 ohm -- VDD

Ports
=====

The IP is the subcircuit ``lna`` (RFIN RFOUT IREF VDD VSS).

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
     - one gate-source voltage of MB above VSS
     - Reference current into the mirror device MB, 0.44 mA, sourced from VDD by the
       microcontroller's bias generator.
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - Supply of the load, the cascode's gate and the decoupling capacitor. It reaches the
       board through bond wires.
   * - VSS
     - ground
     - 0 V
     - On-chip ground of M1's sources, the mirror, the notch and the decoupling capacitor. It
       reaches the board through bond wires.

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
corners.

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
(``make iref-ends``): S21 is 13.87 and 13.98 dB, S11 -9.62 and -9.77 dB, NF 2.06 dB, K 1.47 and
1.48 and the supply rejection 36.4 and 36.6 dB.

Note that the corners outside sign-off are not all met. With the lumped inductors and Q 10%
high and the couplings and MIMs 10% low, S11 rises to -7.40 dB at slow_hot and -7.88 dB at
slow_cold on the extracted core (``make crossings``). Every other binding row holds at every
crossing, the worst being S21 of 10.40 dB and NF of 4.76 dB at slow_hot with the inductors,
Q and MIMs low and the couplings high. The Crossings record holds every figure, and the design
failures explain what is left.

Electrical characteristics
==========================

Every figure in the table comes from the whole ``signoff run signoff/lna.toml`` that ``.ci/run``
made in a fresh clone of the commit "Skip gmin stepping in every simulation of the amplifier,
which failed at every slow_cold operating point before source stepping found it", which ended
SIGNOFF PASS (every binding row met at the four corners and all three planted
faults caught). The source column names what was simulated. The extracted core is Magic's
capacitance extraction of the drawn core (M1, M2, MB, Rf and Cf), with the kit's RF
transistors finger by finger, the lumped parts around it, and 20 fF on each route from the core
to a lumped part. Stretch rows are printed and gate nothing. You regenerate the table after a
whole sign-off run with ``python3 -m measure.datasheet --table build/signoff/lna``.

.. include:: characteristics.rst

Typical curves
==============

The curves come from ``signoff sim signoff/lna.toml sp stab noise psrr model --samples 0 --out
build/datasheet -j 4`` on the commit "Give the README the results of the sign-off run on the
retuned design", on the extracted core at the four corners. That commit holds the circuit of
the sign-off run above, before gmin stepping was skipped, and the figures of its runs agree with
those of the sign-off run within 0.003 dB (and 0.003 ps of group delay). They are drawn by ``python3 -m measure.datasheet build/datasheet``, and ``make
datasheet`` runs both. In each plot the grey band is 3.5 to 8 GHz and the dashed lines are the specification's
limits.

S-parameters
------------

S21 and S11 from the sp testbench, with port 1 on the board behind the package and port 2 at
the mixer device's drain (extracted core). The dotted line marks GPS L1.

.. image:: datasheet_sp.png
   :alt: S21 and S11 from 0.5 to 20 GHz at the four corners, extracted core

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

Model
=====

The Python model (``model/``, run as the ``model`` testbench of ``signoff/lna.toml``) solves the
amplifier's small-signal network with both transformer loops. At each corner it first runs the
whole circuit (the ``sp`` testbench on the extracted core) and saves the operating point of the
core's pins. Then it simulates the blocks alone at that point:

- the extracted core as a five-port at G, BIAS, X, D and VDD, whose port admittances come from AC
  runs and whose port noise currents, with their correlations, come from 25 noise runs;
- the mixer input as a two-port at its input and drain;
- every MIM capacitor and rppd resistor of the IP, for its value at the corner.

The model is a netlist reader and a nodal solver, not a set of the design's own relations. It
reads the IP's and the testbenches' netlists and turns each inductor, transformer, bond wire and
pad into the admittance of its subcircuit's elements, so a change of a value in a netlist moves
the model too. The network is wired from the same netlists and solved by nodal analysis for S21,
S11 and the noise factor into the mixer, and for K with 50 ohm at RFOUT.

At 6 GHz the model's S21 lies within 0.05 dB of the transistors' at every corner (model
testbench on the extracted core, in the sign-off run named under Electrical characteristics).
The table below compares the whole curves at the four corners, from the runs of the Typical
curves below: the model's S21 and S11 against the sp testbench, its NF against the noise
testbench and its K against the stab testbench. The model row of the characteristics table
holds the agreement at 6 GHz within 1 dB, and the model's own S21 at 6 GHz must be at least
10 dB at every corner. The planted fault with two of M2's eight instances takes that figure to
1.5 dB at slow_hot in the same sign-off run, because the cascode node falls below M1's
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
the modelled S21 at each corner. The ringing after the main lobe is -29.4 dB at typ and -28.6 dB
at worst (fast_cold), and the group delay varies by 126 ps at typ and 139 ps at worst
(fast_cold), in the sign-off run named under Electrical characteristics.

.. image:: datasheet_pulse.png
   :alt: 3 to 11 GHz pulse and the modelled output at the four corners

Long records
============

Two records are too long for CI. They run as make targets on the extracted core at typ, and
each names its own run.

.. include:: yield.rst

.. include:: linearity.rst

Layout
======

The core (M1, M2, the mirror device MB, Rf and Cf) is drawn, and is signed off on its own by
``signoff run signoff/lna_core.toml``: DRC in the kit's KLayout deck, LVS with Magic and
netgen, and its transconductance into 50 ohm at 6 GHz. Its run in the CI run named under Electrical characteristics ended SIGNOFF PASS with a core
of 229 by 52 um (11,987 um² from Magic, ``lna_core.area_um2``) and 182 fF of extracted wiring
capacitance. The drawn core is the subcircuit ``lna_core`` (G BIAS X D IREF VDD VSS: M1's gate,
the filtered bias node, the cascode node, M2's drain, the mirror input and the supplies).

The transformers, the load inductor, the notch and the MIM capacitors outside the core are
lumped parts with a stated Q and are not drawn, so their area is not in this figure.

.. image:: lna_core_layout.png
   :alt: layout of lna_core
