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
                                                                    (81 ohm       |
                                                                     across Lp2)  Lload || 250 ohm -- VDD
```

RFOUT is on the mixer side of Cout, so the mixer's common-gate source connects to RFOUT directly
and needs no series capacitor of its own.

## Ports

| Subcircuit | Port | Use |
|---|---|---|
| lna | RFIN | RF input at the pad node. The package model (bond wire and pad) is outside the IP. |
| lna | RFOUT | output current to the mixer's common-gate input, AC-coupled inside the IP by Cout |
| lna | IREF | reference current into the mirror, 0.44 mA with a tolerance of 5%, from the microcontroller's bias generator |
| lna | VDD, VSS | 1.08 to 1.32 V supply and on-chip ground, each reaching the board through bond wires |
| lna_core | G BIAS X D IREF VDD VSS | the drawn core: M1's gate, the filtered bias node, the cascode node, M2's drain, the mirror input and the supplies |

`lna_open` is `lna` with the two loop secondaries brought out on ports of their own (S1 at the
gate, S2 at the cascode node) for the loop testbench. `lna` ties them to G and X.

## Results

The table holds every row of the specification from the whole `signoff run signoff/lna.toml`
that `.ci/run` made in a fresh clone of the commit "Skip gmin stepping in every simulation of
the amplifier, which failed at every slow_cold operating point before source stepping found
it", which ended SIGNOFF PASS, with the typical corner and the worst of the four corners (typ,
slow_hot, slow_cold, fast_cold). Every figure comes from the
extracted layout of the core (Magic's capacitance extraction, with the kit's RF transistors
finger by finger), with the lumped parts around it and 20 fF on each route from the core to a
lumped part, except the model rows, which come from the Python model of that extracted core.
The circuit is that of the commit "Retune the lumped parts with IREF at 0.44 mA and T2 at
k 0.85, so that the band edges and the match hold over the passives' spread (third attempt at
the crossings)", whose own CI run gave the same figures within 0.01 dB, except the ringdown,
which reads the transient's numerical floor and moved by up to 0.2 dB.

| Row | Limit | typ | Worst | Worst at |
|---|---|---|---|---|
| S21, least from 3.5 to 8 GHz | at least 10 dB | 13.98 dB | 11.54 dB | slow_hot |
| S11, greatest from 3.5 to 8 GHz | at most -8 dB | -11.43 dB | -9.06 dB | slow_hot |
| NF, greatest from 3.5 to 8 GHz | at most 5.0 dB | 2.72 dB | 3.58 dB | slow_hot |
| L1 rejection (in-band S21 less S21 at 1.575 GHz) | at least 20 dB | 37.02 dB | 34.98 dB | slow_hot |
| Rollett K, least from 0.5 to 20 GHz | above 1 | 1.68 | 1.45 | fast_cold |
| \|Delta\|, greatest from 0.5 to 20 GHz | below 1 | 0.83 | 0.88 | fast_cold |
| Supply rejection at M1's gate, 1 to 100 MHz | at least 25 dB | 33.40 dB | 31.03 dB | fast_cold |
| Power, idle after power-up | at most 20 mW (typ only) | 17.28 mW | | |
| 6 GHz tone gain after power-up (function_typ) | at least 10 dB (typ only) | 14.84 dB | | |
| 6 GHz tone gain after power-up, every corner | at least 10 dB | 14.84 dB | 12.58 dB | slow_hot |
| Ringdown 10 to 40 ns after a kick | at most -20 dB | -103.1 dB | -93.5 dB | slow_cold |
| S21 in 20 mismatch samples at typ | at least 10 dB | | 13.82 dB | sample 2 |
| Model S21 at 6 GHz less the transistors' | within 1 dB | 0.05 dB | 0.05 dB | slow_hot |
| Model S21 at 6 GHz (project row) | at least 10 dB | 14.92 dB | 12.67 dB | slow_hot |
| S21 to 9.25 GHz (stretch) | at least 10 dB | 12.96 dB | 10.16 dB | slow_hot |
| NF (stretch) | at most 4.0 dB | 2.72 dB | 3.58 dB | slow_hot |
| Pulse ringing after the main lobe (stretch, model) | no limit | -29.4 dB | -28.6 dB | fast_cold |
| Group-delay variation, 3.5 to 8 GHz (stretch, model) | no limit | 126 ps | 139 ps | fast_cold |
| T1 return ratio where its phase crosses 180 degrees (project row) | at most 0.5 | 0.09 | 0.13 | fast_cold |
| T2 return ratio, greatest (project row) | at most 0.5 | 0.37 | 0.43 | fast_cold |
| Power of the idle power-up alone (project row) | at most 20 mW (typ only) | 17.28 mW | | |

Every binding row and both stretch rows are met, and the run caught all three planted faults
(t1_polarity, mirror_ratio, cascode_instances). `signoff run signoff/lna_core.toml` in the
same CI run, the drawn core alone, also ended SIGNOFF PASS. Both verdicts are for the sign-off
corners only. At typ, S21 is 13.98 dB at 3.5 GHz and 14.08 dB at 8 GHz, so the two band edges
have the same margin within 0.1 dB. After power-up the bias settles to 1% in 25 us at typ and
40 us at slow_cold (`tran`, same run, extracted core).

The margin that this design aimed for over the sign-off corners is met except for S11: S21 is
at least 11 dB from 3.5 to 8 GHz and at least 10 dB to 9.25 GHz, NF is at most 4.0 dB, K at
least 1.2 and the power at typ at most 18 mW, but S11 reaches -9.06 dB at slow_hot (near
5 GHz), against the -9.5 dB aimed for. The specification's -8 dB is met there.

The idle_power row reads the settled supply of the `idle` testbench, which is tran's power-up
alone, so the mirror_ratio fault (MB with two fingers) reruns a bench of 33 CPU-seconds at typ
(`signoff sim signoff/lna.toml idle --corner typ`, extracted core, before gmin stepping was
skipped) in place of tran. In the CI run named under Results the fault read 24.68 mW there.

## Layout

The core (M1, M2, the mirror device MB, Rf and Cf) is drawn by `layout/lna_core.py`, which
places the kit's PCells and wires them with plain shapes into `build/gds/lna_core.gds`
(`make gds`). M1's twelve instances form one row with a dummy finger at each end. MB sits in the
middle of that row, as the three middle fingers of a 9-finger diffusion with three dummy fingers
on each side, so the 1:36 mirror sees the same neighbourhood as M1. Every dummy has its gate,
source and drain on one net, which LVS drops. The dummies left of MB are at VSS and those on its
right are at IREF, because an odd finger count leaves IREF on MB's right-hand strip.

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

| Port | Metal | Place |
|---|---|---|
| G | Metal2 | lower edge |
| IREF | Metal2 | lower edge |
| BIAS | TopMetal1 | lower edge, under the gap between Cf's units |
| X | Metal2 | left edge |
| VDD | Metal2 | left edge |
| D | Metal4 | upper edge |
| VSS | Metal3 | twelve labels along the crossbar |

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
182 fF of extracted wiring capacitance (`lna_core.wiring_fF`), and a transconductance of
65.7 mS at slow_hot and 83.9 mS at typ (extracted, with IREF at 0.44 mA). The planted
source-strap fault fails its LVS. In the extraction of the same layout (`signoff extract
signoff/lna_core.toml lna_core`) the wiring holds 40.6 fF on
G, 55.2 fF on X, 18.7 fF on D and 39.0 fF on BIAS, 3.8 fF of it between D and X.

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

`make gds` draws the core and `make plots` renders its picture. `make sim` runs every testbench
once at the typical corner on the extracted core and ends with one table of every row. `make
test` builds the tables, runs the tests, draws the core and then runs `signoff run` on every
configuration in `signoff/`. Each of them runs `make setup` first, which takes well under a
second once everything is installed. CI runs `.ci/run`, which installs make and git and calls
`make setup` and `make test`. One run of `.ci/run` in a fresh clone with an empty HOME and
PYTHONDONTWRITEBYTECODE unset, the run named under Results, took 48.4 CPU-minutes (2,883 s of
user and 22 s of system time, from `/usr/bin/time`) and 9.1 minutes on 8 cores, with both
configurations ending SIGNOFF PASS. Its `tran` runs took 341 to 383 s a corner (one thread
each), about half of the total. `make iref-ends` runs the ends of IREF's tolerance at slow_cold. `make crossings` runs one
`signoff sim` for each corner that CI leaves out and each bench (`make -j 2 crossings` runs two
at a time, and `CROSSINGS=fast_hot CROSSING_BENCHES="sp stab"` narrows them), then writes
`doc/crossings.rst` from the tables that signoff leaves in `build/crossings/`.
`python3 -m measure.crossings` rebuilds the record from those folders without running again.
`make views` writes the S-parameters of the transistors and of the model at each corner as
Touchstone files (`build/views/lna_CORNER.s2p` and `build/views/lna_CORNER_model.s2p`).
`make datasheet` runs the datasheet's testbenches at the four corners, draws its plots and
writes its characteristics table from the last whole `signoff run signoff/lna.toml` in
`build/signoff/lna`. `make yield` (200 mismatch samples of sp at typ) and `make linearity`
(compression and IIP3 at 6 GHz at typ) write the long records in `doc/`.

## Files

| Path | Contents |
|---|---|
| `ip/` | the IP: `lna.sp` (top level), `lna_core.sp` (M1, M2, MB, Rf, Cf), `transformer.sp`, `inductor.sp`, `notch.sp` |
| `layout/` | the core's layout script and the script of its picture |
| `bench/` | testbenches `sp`, `stab`, `noise`, `psrr`, `idle`, `tran`, `loop` and `core`, and the package, mixer input and reference current |
| `measure/` | the post scripts that turn each testbench's data into figures (`python3 -m measure.post BENCH`), and the crossings record |
| `sizing/` | gm/ID tables from ngspice (`gmid.py`) and the device sizes (`size_lna.py`) |
| `signoff/` | `lna.toml` (the amplifier), the locked limits it includes, `lna_core.toml` (the drawn core) and the pending list |
| `crossings/` | the configuration of the corners that CI leaves out |
| `tests/` | tests of the sizing and the measurements, their cases, and the planted faults |
| `model/` | the Python model of gain and noise (`python3 -m model`, the `model` testbench) |
| `records/` | the configuration of the long records (`make yield`, `make linearity`) |
| `doc/` | the datasheet with its plots and long records, the design review, the design failures, the crossings record and the layout picture |

## Open items

`signoff/pending` lists what is not met yet. On the retuned design `make crossings` met every
binding row at every crossing but two: with L and Q 10% high and k and the MIMs 10% low, S11
reaches -7.40 dB at slow_hot and -7.88 dB at slow_cold against the specification's -8 dB
(extracted core). S21 and NF, which missed before at slow_hot with the passives low (down to
8.26 dB and up to 6.09 dB), now hold there at 10.40 dB and 4.76 dB at worst. The third recorded
attempt, the analysis of what is left, and the two before it are in `doc/failures.rst`, and
every figure of the crossings is in `doc/crossings.rst`. S11 at slow_hot with every part
nominal (-9.06 dB) also misses the -9.5 dB that the margin pass aimed for, while it meets the
specification. The crossing with the reference PMOS's gate held from VSS is covered by `psrr`
at every corner, which holds the gate that way.

The long records at typ on the extracted core, rerun on the retuned design: `make yield` met
every limit in all 200 mismatch samples (S21 13.81 dB least), and `make linearity` gave an
input 1 dB compression point of -13.46 dBm and an IIP3 of -7.49 dBm at 6 GHz (see
`doc/datasheet.rst`). The datasheet's plots, its characteristics table and the model's
agreement table were written by the steps of `make datasheet` (its `signoff sim`, then
`python3 -m measure.datasheet`) on the retuned design, the table from the CI run named under
Results. `make views` writes the Touchstone views of the transistors and the model at each
corner into `build/views/` (built, not committed).
