# SPANLO

SPANLO is a frequency-selective broadband low-noise amplifier for the ultra-wideband receiver of
a wireless microcontroller, on IHP SG13G2 at 1.2 V. It gives at least 10 dB of power gain from
3.5 to 8 GHz into the common-gate input of the mixer on the same die, and holds GPS L1
(1.575 GHz) more than 20 dB below the in-band gain.

The amplifier is one cascode. The common-source input device M1 drives the common-gate cascode
M2, whose drain current passes through the primaries of two transformers to the output node.
T1, weakly coupled, closes the dominant negative loop: its secondary runs from M1's gate to the
filtered bias node and sets the 50 ohm input match. T2 closes a local positive loop around M1:
its secondary draws a share of the output current out of the cascode node, which raises the
stage's transconductance with no extra current. A shunt series LC at the pad notches L1. M1 is
biased by a 1:36 mirror from the reference current IREF through an RC filter that keeps supply
ripple off the gate.

Three controls from the microcontroller's logic (EN, FAST and LG, in the DVDD domain) select
the mode. In low gain a switched shunt at the output node takes about two thirds of the output
current away from the mixer. Asleep, IREF's path is opened and the bias node is held at VSS.
The fast start bypasses the bias filter's resistor while the amplifier wakes, so it is settled
within 0.2 us instead of 25 to 40 us.

```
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
```

RFOUT is on the mixer side of Cout, so the mixer's common-gate source connects to RFOUT directly
and needs no series capacitor of its own.

## Ports

| Subcircuit | Port | Use |
|---|---|---|
| lna | RFIN | RF input at the pad node. The package model (bond wire and pad) is outside the IP. |
| lna | RFOUT | output current to the mixer's common-gate input, AC-coupled inside the IP by Cout |
| lna | IREF | reference current into the mirror, 0.44 mA with a tolerance of 5%, from the microcontroller's bias generator; the pin sits up to 0.85 V above VSS at the slow corners |
| lna | EN, FAST, LG | controls from the logic, 0 or DVDD: awake, fast start (high for 1 us as EN rises), low gain |
| lna | DVDD | the logic's supply, 1.08 to 1.32 V and independent of VDD; with DVDD at 0 V the amplifier sleeps |
| lna | VDD, VSS | 1.08 to 1.32 V supply and on-chip ground, each reaching the board through bond wires |
| lna_core | G BIAS X D IREF ENB FAST FASTB VDD VSS | the drawn core: M1's gate, the filtered bias node, the cascode node, M2's drain, the IREF pin, the controls in the VDD domain and the supplies |
| lna_step | OUT LG VSS | the drawn gain step: the output node, its switch's gate in the VDD domain, ground |
| ctrl_driver | IN DVDD OUT OUTB VDD VSS | one control into the VDD domain: a NAND of IN with DVDD, then an inverter |

`lna_open` is `lna` with the two loop secondaries brought out on ports of their own (S1 at the
gate, S2 at the cascode node) for the loop testbench. `lna` ties them to G and X.

| Mode | EN | FAST | LG | What the circuit does |
|---|---|---|---|---|
| asleep | 0 | 0 | 0 | IREF's switch open, the mirror gate and BIAS at VSS, M1 and M2 off |
| waking | 1 | 1 | either | a transmission gate across Rf, so Cf charges from the mirror in tens of ns |
| high gain | 1 | 0 | 0 | the specification's rows |
| low gain | 1 | 0 | 1 | the gain step's switch on, about 14 ohm from OUT to VSS (12 to 17 ohm over the corners) |

## Results

The tables hold every row of `signoff/lna.toml` from the whole `signoff run` that `.ci/run`
made in a fresh clone of the commit "Hold BIAS at FAST's fall and the step that its fall puts on Cf to rows of the wake testbench", which ended SIGNOFF PASS, with the typical corner
and the worst of the four corners (typ, slow_hot, slow_cold, fast_cold). Every figure comes
from the extracted layout of the core and of the gain step (Magic's capacitance extraction,
with the kit's RF transistors finger by finger), with the lumped parts and the control drivers'
schematic around them and 20 fF on each route from the core to a lumped part, except the model
rows, which come from the Python model of that extracted circuit in high gain.

| Row | Limit | typ | Worst | Worst at |
|---|---|---|---|---|
| S21, least from 3.5 to 8 GHz | at least 10 dB | 12.78 dB | 10.14 dB | slow_hot |
| S11, greatest from 3.5 to 8 GHz | at most -8 dB | -11.44 dB | -8.94 dB | slow_hot |
| NF, greatest from 3.5 to 8 GHz | at most 5.0 dB | 2.70 dB | 3.55 dB | slow_hot |
| L1 rejection (in-band S21 less S21 at 1.575 GHz) | at least 20 dB | 35.77 dB | 33.49 dB | slow_hot |
| Rollett K, least from 0.5 to 20 GHz | above 1 | 1.77 | 1.54 | fast_cold |
| \|Delta\|, greatest from 0.5 to 20 GHz | below 1 | 0.83 | 0.87 | fast_cold |
| Supply rejection at M1's gate, 1 to 100 MHz | at least 25 dB | 33.42 dB | 31.01 dB | fast_cold |
| Power, idle after power-up | at most 20 mW (typ only) | 17.27 mW | | |
| 6 GHz tone gain after power-up (function_typ) | at least 10 dB (typ only) | 14.07 dB | | |
| 6 GHz tone gain after power-up, every corner | at least 10 dB | 14.07 dB | 11.73 dB | slow_hot |
| Ringdown 10 to 40 ns after a kick | at most -20 dB | -102.0 dB | -92.8 dB | slow_cold |
| S21 in 20 mismatch samples at typ | at least 10 dB | | 12.68 dB | sample 18 |
| Model S21 at 6 GHz less the transistors' | within 1 dB | 0.09 dB | 0.09 dB | typ |
| Model S21 at 6 GHz (project row) | at least 10 dB | 14.70 dB | 12.41 dB | slow_hot |
| S21 to 9.25 GHz (stretch) | at least 10 dB | 11.46 dB | 8.59 dB (missed) | slow_hot |
| NF (stretch) | at most 4.0 dB | 2.70 dB | 3.55 dB | slow_hot |
| Pulse ringing after the main lobe (stretch, model) | no limit | -28.8 dB | -28.3 dB | fast_cold |
| Group-delay variation, 3.5 to 8 GHz (stretch, model) | no limit | 129 ps | 142 ps | fast_cold |
| T1 return ratio where its phase crosses 180 degrees (project row) | at most 0.5 | 0.09 | 0.13 | fast_cold |
| T2 return ratio, greatest (project row) | at most 0.5 | 0.37 | 0.43 | fast_cold |
| Power of the idle power-up alone (project row) | at most 20 mW (typ only) | 17.27 mW | | |

The gain-switched variant's rows are the project's own, in the same run:

| Row | Limit | typ | Worst | Worst at |
|---|---|---|---|---|
| Gain step, least from 3.5 to 8 GHz | at least 8 dB | 9.40 dB | 8.26 dB | slow_hot |
| Gain step, greatest from 3.5 to 8 GHz | at most 12 dB | 11.01 dB | 11.22 dB | fast_cold |
| S11 in low gain | at most -8 dB | -12.63 dB | -9.60 dB | slow_hot |
| NF in low gain | at most 8 dB | 5.87 dB | 7.02 dB | slow_hot |
| K in low gain, 0.5 to 20 GHz | above 1 | 8.32 | 7.07 | slow_cold |
| \|Delta\| in low gain | below 1 | 0.78 | 0.80 | fast_cold |
| T1 in low gain | at most 0.5 | 0.15 | 0.18 | fast_cold |
| T2 in low gain | at most 0.5 | 0.37 | 0.42 | fast_cold |
| Ringdown after a kick in low gain (fast_cold only) | at most -20 dB | | -95.4 dB | fast_cold |
| S21 asleep, greatest from 3.5 to 8 GHz | at most -15 dB | -25.40 dB | -24.69 dB | fast_cold |
| Supply current asleep, VDD and DVDD, IREF's source on | at most 10 uA (3 uA at typ) | 0.21 uA | 0.25 uA | slow_hot |
| Wake: supply current within 1% of the awake op after EN rises | at most 2 us | 0.15 us | 0.19 us | slow_cold |
| BIAS against the awake op as FAST falls | at most 1.6 mV | 0.22 mV | 0.36 mV | slow_hot |
| Step on BIAS from FAST's fall | at most 0.5 mV | 0.09 mV | 0.11 mV | fast_cold |
| Supply current with DVDD at 0 V, EN still driven | at most 10 uA | 0.21 uA | 0.25 uA | slow_hot |
| Control driver's static current | at most 1 uA | 0.4 nA | 7.5 nA | fast_cold |
| Control driver's outputs from their rails | at most 0.1 V | 1 uV | 11 uV | fast_cold |
| Control driver's output with DVDD at 0 V | at most 0.1 V | 0.06 uV | 0.1 uV | slow_hot |

Every binding row is met, and the NF stretch row too. The run caught all three planted faults:
t1_polarity took T1 to 0.82 at fast_cold, mirror_ratio the idle power to 24.67 mW, and
cascode_instances the model's S21 to 1.43 dB at slow_hot. `signoff run
signoff/lna_core.toml` in the same CI run, the drawn core alone, also ended SIGNOFF PASS, and
`signoff run signoff/lna_step.toml`, the gain step alone, ended SIGNOFF OPEN on its one row
(below). The verdicts are for the sign-off corners only. After power-up the bias settles to 1%
in 25 us at typ and 40 us at slow_cold (`tran`, same run). The supply current in the sleep
and wake rows is the bench supply of VDD with the DVDD source added, with the reference's
PMOS still fed from VDD, and leaves out the control logic's own current, which is not part of
this testbench.

The gain step costs high gain margin. Switched off, it adds 159 to 162 fF at the output node
(extracted), which takes 1.4 dB off S21 at 8 GHz at slow_hot: S21 there fell from 11.54 dB
to 10.14 dB and the S21 stretch row to 9.25 GHz from 10.16 to 8.59 dB, and S11 at slow_hot moved
from -9.06 to -8.94 dB. The margin that the design aimed for (S21 of 11 dB, S11 of -9.5 dB at
every sign-off corner) is no longer met, and the crossings of the passives were run again for
`sp` and `lg` only (under Open items). The idle_power row reads the settled supply of the
`idle` testbench, which is tran's power-up alone, so the mirror_ratio fault reruns a short
testbench in place of tran.

## Layout

The core (M1, M2, the mirror device MB, Rf, Cf and the five switches of the sleep and the fast
start) is drawn by `layout/lna_core.py`, and the gain step by `layout/lna_step.py`. Each places
the kit's PCells and wires them with plain shapes into `build/gds/` (`make gds`), with the
drawing primitives and the PCell loader shared in `layout/kit.py`. M1's twelve instances form one row with a dummy finger at each end. MB sits in the
middle of that row, as the three middle fingers of a 9-finger diffusion with three dummy fingers
on each side, so the 1:36 mirror sees the same neighbourhood as M1. Every dummy has its gate,
source and drain on one net, which LVS drops. The dummies left of MB are at VSS and those on its
right are at MG (the mirror node), because an odd finger count leaves MG on MB's right-hand
strip.

M2 sits directly above M1, and X is a set of short vertical straps between the rows. In M2's
row the sources keep the lower five contacts of each strip and the drains the upper four, so no
D strip faces an X strip. The drains go up on Metal2 only, over the VDD bar on Metal1, to a
Metal2 and Metal3 strap beyond the gate ends, and D leaves that strap on Metal3 and Metal4. The
G bus runs along the far side of M1's row on Metal2.

M1's sources run down on Metal1 into a ptap crossbar under the row, 4 um wide on Metal1 and
3 um wide on Metal2 and Metal3, with a VSS label over it at every M1 instance. Rf is six
straight 25 um rhigh segments and Cf two equal MIM units. BIAS leaves from Cf's top plates on a
12 um TopMetal1 strap, and the Metal3 line from Rf to Cf carries only DC. The kit's NoMetFiller
layer keeps metal fill off the rows and the RF routes. The kit's nofill layers are not drawn,
because Magic reads them as obstructions, which erase the transistors (Activ) or change the
extracted capacitance (GatPoly and the metals). The filler rules keep active and poly fill
1.1 um from the devices in any case.

The five switches sit between MB and Rf's near end: the 60 um IREF switch (XSI) hanging from
the mirror node's line, the transmission gate across Rf below it, and the two pull-downs, each
PMOS in its own NWell with its own ntap. Their control lines (ENB on Metal2, FAST on Metal4 and
FASTB on Metal5) run along the lower edge to the labels at the right-hand edge, so nothing of
theirs crosses or runs beside G, X or D.

| Port | Metal | Place |
|---|---|---|
| G | Metal2 | lower edge |
| IREF | Metal2 | lower edge |
| BIAS | TopMetal1 | lower edge, under the gap between Cf's units |
| X | Metal2 | left edge |
| VDD | Metal2 | left edge |
| D | Metal4 | upper edge |
| VSS | Metal3 | twelve labels along the crossbar |
| ENB, FAST, FASTB | Metal2, Metal4, Metal5 | right edge |

`tests/test_layout.py` computes the series resistances from the drawn squares and vias with the
maximum sheet, contact and via resistances of the SG13G2 Process Specification (Rev. 1.2,
sections 2.13 and 2.14).

| Path | Computed | Limit |
|---|---|---|
| M1's sources to the VSS labels (strips and contacts 0.116, Via1 and Via2 0.047, along the crossbar 0.0005) | 0.164 ohm | 0.2 ohm |
| BIAS pin to Cf's top plates | 0.008 ohm | 0.5 ohm |

![lna_core layout](doc/lna_core_layout.png)

`signoff run signoff/lna_core.toml` checks the core alone: DRC in the kit's KLayout deck, LVS
with Magic and netgen, capacitance extraction, and its transconductance into 50 ohm at 6 GHz
(`bench/core.sp`, at least 60 mS at every corner). In the CI run named under Results it ended
SIGNOFF PASS, with a core of 229 by 52 um (11,987 um² of area, Magic's `lna_core.area_um2`),
258 fF of extracted wiring capacitance (`lna_core.wiring_fF`), and a transconductance of
65.7 mS at slow_hot and 83.9 mS at typ. The planted source-strap fault fails its LVS. In the
extraction of the same layout (`signoff extract signoff/lna_core.toml lna_core`) the wiring
holds 40.8 fF on G, 55.2 fF on X, 18.7 fF on D and 42.5 fF on BIAS, 3.8 fF of it between D and
X. The switches added 0.1 fF on G and 3.5 fF on BIAS, 2.5 fF of that from the control lines.

The gain step is a 10 pF MIM in two units whose top plate faces OUT, a 34 um rppd and an 80 um
NMOS switch in 32 fingers of 2.5 um, 76 by 103 um (7,850 um²). `tests/test_layout.py` counts
0.336 ohm from OUT to VSS through its straps and vias, and 0.381 ohm more in the switch's own
contacts. `signoff run signoff/lna_step.toml` checks it alone with `bench/step.sp`, whose one
row holds the capacitance that the step adds at OUT when off to the plan's 60 fF. DRC and LVS
pass, and the row is not met: the extraction gives 159 to 162 fF, most of it the MIM's bottom
plate and the wide switch, seen through the MIM. The attempts are in `doc/failures.rst`, and
the row stands in `signoff/pending`.

![lna_step layout](doc/lna_step_layout.png)

The control drivers (`ip/ctrl_driver.sp`) are not drawn yet, and every testbench simulates
them from their schematic, with 10 fF on each control route.

## Tools

You need ngspice 45, the IHP SG13G2 PDK under `PDK_ROOT`, Magic, netgen and KLayout, Python
3.11 with NumPy, SciPy, scikit-rf, Matplotlib and pytest, gdstk in the Python that has the
klayout module (`PYTHON_EXE`), and `signoff`, the project's sign-off command. `make setup`
installs the Python packages with pip where they are missing, and stops with the name of any
tool or of the PDK that it can't find. `signoff` runs
every testbench at every corner and judges each figure against the specification. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list in `signoff/pending`.

## Use

`make gds` draws the core and the gain step, and `make plots` renders their pictures. `make
sim` runs every testbench but the low-gain kick (which runs at fast_cold alone) once at the
typical corner on the extracted blocks and ends with one table of every row. `make test`
builds the tables, runs the tests, draws both blocks and then runs `signoff run` on every
configuration in `signoff/`. Each of them runs `make setup` first, which takes well under a
second once everything is installed. CI runs `.ci/run`, which installs make and git and calls
`make setup` and `make test`. One run of `.ci/run` in a fresh clone with an empty HOME and
PYTHONDONTWRITEBYTECODE unset, the run named under Results, took 66.5 CPU-minutes (3,952 s of
user and 36 s of system time, from `/usr/bin/time`) and 14.7 minutes on 8 cores, against a
budget of 55 CPU-minutes for the amplifier and 35 more for the gain-switched variant. Its
`tran` runs and the low-gain kick solve their transients with KLU. `make iref-ends` runs the ends of IREF's tolerance at
slow_cold. `make crossings` runs one `signoff sim` for each corner that CI leaves out and each
bench (`make -j 2 crossings` runs two at a time, and `CROSSINGS=fast_hot CROSSING_BENCHES="sp
stab"` narrows them), then writes `doc/crossings.rst` from the tables that signoff leaves in
`build/crossings/`. `python3 -m measure.crossings` rebuilds the record from those folders
without running again. `make views` writes the S-parameters of the transistors and of the
model at each corner as Touchstone files (`build/views/lna_CORNER.s2p` and
`build/views/lna_CORNER_model.s2p`). `make datasheet` runs the datasheet's testbenches at the
four corners, draws its plots and writes its characteristics table from the last whole
`signoff run signoff/lna.toml` in `build/signoff/lna`. `make yield` (200 mismatch samples of sp
at typ) and `make linearity` (compression and IIP3 at 6 GHz at typ) write the long records in
`doc/`, and `make gain-change` runs a 6 GHz tone through a change of LG at the four corners.

## Files

| Path | Contents |
|---|---|
| `ip/` | the IP: `lna.sp` (top level), `lna_core.sp` (M1, M2, MB, Rf, Cf and the switches), `lna_step.sp` (gain step), `ctrl_driver.sp` (control driver), `transformer.sp`, `inductor.sp`, `notch.sp` |
| `layout/` | the layout scripts of the core and the gain step, their shared primitives (`kit.py`) and the script of their pictures |
| `bench/` | testbenches `sp`, `lg`, `stab`, `noise`, `psrr`, `idle`, `wake`, `tran`, `kick_lg`, `loop`, `driver`, `core`, `step`, `linearity` and `gain_change`, the package, mixer input, reference current and control levels, and the shared IREF trim (`trim.sp`) |
| `measure/` | the post scripts that turn each testbench's data into figures (`python3 -m measure.post BENCH`), the datasheet, records and crossings writers |
| `sizing/` | gm/ID tables from ngspice (`gmid.py`) and the device sizes (`size_lna.py`) |
| `signoff/` | `lna.toml` (the amplifier), the locked limits it includes, `lna_core.toml` (the drawn core), `lna_step.toml` (the drawn gain step) and the pending list |
| `crossings/` | the configuration of the corners that CI leaves out |
| `tests/` | tests of the sizing, the layout scripts and the measurements, their cases, and the planted faults |
| `model/` | the Python model of gain and noise in high gain (`python3 -m model`, the `model` testbench) |
| `records/` | the configuration of the long records (`make yield`, `make linearity`, `make gain-change`) |
| `doc/` | the datasheet with its plots and long records, the design review, the design failures, the crossings record and the layout pictures |

## Open items

`signoff/pending` lists what is not met yet. Every binding row of the specification is met at
the four sign-off corners. What is open comes mostly from the gain step, whose capacitance at
the output node, switched off, is 159 to 162 fF against the plan's 60 fF and costs S21 1.4 dB
at 8 GHz at slow_hot. The attempts to lower it are in `doc/failures.rst`.

- The crossings of the passives, rerun for `sp` and `lg` on the extracted core and gain step
  (`signoff sim crossings/lna.toml sp lg --samples 0 --out build/crossings_variant -j 2`):
  S21 falls to 9.68 dB at slow_hot with k 10% high and L, Q and the MIMs 10% low, 9.89 dB with
  every passive 10% low and 9.98 dB with L and Q high and k and the MIMs low. S11 there is
  -7.57 dB at slow_hot and -7.98 dB at slow_cold, as before the gain step within 0.2 dB, and the
  gain step falls to 7.90 dB at slow_hot with the same passives. The other rows of these two
  testbenches hold at every crossing. `doc/crossings.rst` is the record of all six testbenches
  from before the variant, and the other testbenches were not rerun at the crossings.
- The margin that the design aimed for at the sign-off corners: S21 is 10.14 dB at slow_hot
  against 11 dB, and S11 -8.94 dB against -9.5 dB. The specification's 10 dB and -8 dB are met.
- The gain step's own row in `signoff/lna_step.toml` (at most 60 fF added at OUT, 161.6 fF).
- The control logic, `lna_ctrl`, is not built yet, so the sleep rows leave out its current and
  the testbenches drive EN, FAST and LG from sources. The control drivers are not drawn.

The long records at typ on the extracted core were made before the variant: `make yield` met
every limit in all 200 mismatch samples (S21 13.81 dB least), and `make linearity` gave an
input 1 dB compression point of -13.46 dBm and an IIP3 of -7.49 dBm at 6 GHz. They were not
rerun with the gain step, whose capacitance lowers the gain by up to 1.4 dB. `make
gain-change` was run on this design (datasheet, Long records). The datasheet's plots, its
characteristics table and the model's agreement table were written by `make datasheet` on this
design, the table from the CI run named under Results. `make views` writes the Touchstone views
of the transistors and the model at each corner into `build/views/` (built, not committed).
