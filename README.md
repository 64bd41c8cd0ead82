# SPANLO

SPANLO is a frequency-selective broadband low-noise amplifier for the ultra-wideband receiver of
a wireless microcontroller, on IHP SG13G2 at 1.2 V. It gives at least 10 dB of power gain from
3.5 to 8 GHz into the common-gate input of the mixer on the same die, and holds GPS L1
(1.575 GHz) more than 20 dB below the in-band gain. One cascode (M1, M2) carries the gain. T1
closes a negative loop that sets the 50 ohm match, T2 a positive loop that raises M1's
transconductance, and a series LC at the pad notches L1. The amplifier sleeps and wakes from
the logic's controls and is settled within 0.2 us of a fast start.

The IP comes as two top levels built from the same blocks:

- `lna` is the specification's amplifier with sleep and fast start. Pick it unless your
  receiver needs a gain step. It is judged by the specification's rows and by the margin
  targets.
- `lna_gs` adds a gain step at the output node, about 10 dB down when LG is high, for strong
  signals from radios nearby. Switched off, the step still puts about 160 fF on the output
  node, which costs `lna_gs` about 1.4 dB of high gain at 8 GHz at slow_hot. It is judged by
  project rows against the specification's limits.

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
                                                                     across Lp2)  |       lna_gs only: gain step (10 pF, rppd, switch on LG) -- VSS
                                                                                  Lload || 210 ohm (rsil) -- VDD
```

The package (Lbond, Cpad) is outside the IP. RFOUT is on the mixer side of Cout, so the
mixer's source connects to it directly.

## Ports

| Port | lna | lna_gs | Use |
|---|---|---|---|
| RFIN | yes | yes | RF input at the pad node |
| RFOUT | yes | yes | output current to the mixer's common-gate input, AC-coupled by Cout |
| IREF | yes | yes | 0.44 mA reference current (5% tolerance) into the mirror; the pin sits up to 0.85 V above VSS at the slow corners |
| EN, FAST | yes | yes | awake, and fast start (high for 1 us as EN rises), 0 or DVDD |
| LG | no | yes | low gain, 0 or DVDD |
| DVDD | yes | yes | the logic's supply, 1.08 to 1.32 V and independent of VDD; at 0 V the amplifier sleeps |
| VDD, VSS | yes | yes | 1.08 to 1.32 V supply and on-chip ground, each bonded to the board |

The control logic `lna_ctrl` (`rtl/lna_ctrl.sv`) makes EN, FAST and LG from the
microcontroller's requests and its 32 MHz clock, and drives either top level. On `lna` its LG
output is left open.

| Mode | EN | FAST | LG | What the circuit does |
|---|---|---|---|---|
| asleep | 0 | 0 | 0 | IREF's switch open, the mirror gate and BIAS at VSS, M1 and M2 off |
| waking | 1 | 1 | either | a transmission gate across Rf charges Cf in tens of ns |
| high gain | 1 | 0 | 0 | the specification's rows |
| low gain (lna_gs) | 1 | 0 | 1 | the step's switch on, about 14 ohm from OUT to VSS |

## Results

Each figure is the worst over the four sign-off corners (typ, slow_hot, slow_cold, fast_cold),
with the corner in parentheses, on the extracted layout of the core and of the gain step
(Magic's capacitance extraction, the kit's RF transistors finger by finger) with the lumped
parts and the drivers' schematic around them. Rows marked "model" come from the Python model
of that circuit. The `lna` column and every `lna_gs` row that a testbench on `lna_gs` judges
(high gain, low gain, asleep, sleep and wake) come from the whole `signoff run` that `.ci/run`
made in a fresh clone of the commit "Damp the load with an rsil, whose resistance falls when
cold, ...", which ended SIGNOFF PASS. The `lna_gs` figures for supply rejection, power, tone
gain, ringdown, mismatch, the model and the two stretch rows of S21 and NF come from the CI run
of the commit "Add the review of the control logic to the design review, and say when READY is
valid" (SIGNOFF PASS), whose amplifier held the step and damped its load with an rppd; those
testbenches now hold `lna` alone. The datasheet gives the typical figures, the logic's rows and
the notes on each row.

| Row | Limit | lna | lna_gs |
|---|---|---|---|
| S21, least from 3.5 to 8 GHz | at least 10 dB | 11.55 dB (slow_hot) | 10.15 dB (slow_hot) |
| S11, greatest from 3.5 to 8 GHz | at most -8 dB | -9.05 dB (slow_hot) | -8.93 dB (slow_hot) |
| NF, greatest from 3.5 to 8 GHz | at most 5.0 dB | 3.57 dB (slow_hot) | 3.54 dB (slow_hot) |
| L1 rejection | at least 20 dB | 34.95 dB (slow_hot) | 33.43 dB (slow_hot) |
| Rollett K, least from 0.5 to 20 GHz | above 1 | 1.77 (slow_cold) | 1.84 (slow_cold) |
| \|Delta\|, greatest from 0.5 to 20 GHz | below 1 | 0.87 (fast_cold) | 0.87 (fast_cold) |
| T1 return ratio at its 180 degree crossing | at most 0.5 | 0.13 (fast_cold) | 0.13 (fast_cold) |
| T2 return ratio, greatest | at most 0.5 | 0.41 (fast_cold) | 0.42 (fast_cold) |
| Supply rejection at M1's gate, 1 to 100 MHz | at least 25 dB | 31.01 dB (fast_cold) | 31.01 dB (fast_cold) |
| Power, idle after power-up | at most 20 mW at typ | 17.27 mW (typ) | 17.27 mW (typ) |
| 6 GHz tone gain after power-up | at least 10 dB | 12.61 dB (slow_hot) | 11.73 dB (slow_hot) |
| Ringdown 10 to 40 ns after a kick | at most -20 dB | -96.7 dB (slow_cold) | -92.8 dB (slow_cold) |
| S21 in 20 mismatch samples at typ | at least 10 dB | 13.61 dB (sample 18) | 12.68 dB (sample 18) |
| Model S21 at 6 GHz less the transistors' (model) | within 1 dB | 0.05 dB (fast_cold) | 0.09 dB (typ) |
| Model S21 at 6 GHz (model) | at least 10 dB | 12.70 dB (slow_hot) | 12.41 dB (slow_hot) |
| S21 to 9.25 GHz (stretch) | at least 10 dB | 10.16 dB (slow_hot) | 8.59 dB, missed (slow_hot) |
| NF (stretch) | at most 4.0 dB | 3.57 dB (slow_hot) | 3.55 dB (slow_hot) |
| Pulse ringing after the main lobe (stretch, model) | no limit | -28.7 dB (fast_cold) | -28.3 dB (fast_cold) |
| Group-delay variation, 3.5 to 8 GHz (stretch, model) | no limit | 138 ps (fast_cold) | 142 ps (fast_cold) |
| Gain step, least and greatest from 3.5 to 8 GHz | 8 to 12 dB | n/a | 8.26 dB (slow_hot), 10.83 dB (typ) |
| S11 in low gain | at most -8 dB | n/a | -9.60 dB (slow_hot) |
| NF in low gain | at most 8 dB | n/a | 7.01 dB (slow_hot) |
| K and \|Delta\| in low gain | above 1, below 1 | n/a | 7.17 (slow_cold), 0.81 (fast_cold) |
| T1 and T2 in low gain | at most 0.5 | n/a | 0.18, 0.41 (fast_cold) |
| Ringdown in low gain (fast_cold only) | at most -20 dB | n/a | -104.2 dB (fast_cold) |
| S21 asleep, greatest from 3.5 to 8 GHz | at most -15 dB | not run | -25.11 dB (slow_cold) |
| Supply current asleep, with the logic | at most 10 uA (3 uA at typ) | bounded by lna_gs | 0.87 uA (slow_hot), 0.78 uA (typ) |
| Supply current with DVDD at 0 V | at most 10 uA | bounded by lna_gs | 0.28 uA (slow_hot) |
| Wake, supply current within 1% after EN_REQ rises | at most 2 us | bounded by lna_gs | 0.29 us (slow_cold) |
| READY after EN_REQ rises | at most 2 us | bounded by lna_gs | 1.34 us (every corner) |
| READY after the supply current has settled | at least 0 us | bounded by lna_gs | 1.05 us (slow_cold) |
| BIAS against the awake point as FAST falls | at most 1.6 mV | bounded by lna_gs | 0.33 mV (slow_hot) |
| Step on BIAS from FAST's fall | at most 0.5 mV | bounded by lna_gs | 0.11 mV (fast_cold) |
| Control driver's static current | at most 1 uA | 7.5 nA (fast_cold) | 7.5 nA (fast_cold) |
| Control driver's outputs from their rails | at most 0.1 V | 11 uV (fast_cold) | 11 uV (fast_cold) |
| Control driver's output with DVDD at 0 V | at most 0.1 V | 0.1 uV (slow_hot) | 0.1 uV (slow_hot) |

The sleep and wake rows run on `lna_gs` alone, because its sleep current bounds that of `lna`,
which has one driver less and no step. Both runs caught all four planted faults.

## Use

You need ngspice 45 with d_cosim, Icarus Verilog, Yosys, OpenROAD with its stock flow under
`FLOW_HOME`, the IHP SG13G2 PDK under `PDK_ROOT`, Magic, netgen and KLayout, Python 3.11 with
NumPy, SciPy, scikit-rf, Matplotlib and pytest, gdstk in the Python that has the klayout module
(`PYTHON_EXE`), and `signoff`, the project's sign-off tool. `signoff` runs every testbench at
every corner and judges each figure against its limit. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

| Target | What it does |
|---|---|
| `make setup` | installs the missing Python packages and names any tool or PDK it can't find (every target runs it first) |
| `make gds`, `make plots` | draws the core and the gain step, and renders their pictures |
| `make sim` | runs every testbench but the low-gain kick once at typ and prints one table |
| `make test` | builds the tables, runs the tests, draws both blocks and runs `signoff run` on every configuration in `signoff/` |
| `make datasheet` | runs the datasheet's testbenches, draws its plots and writes its table from `build/signoff/lna` |
| `make crossings` | runs the corners that CI leaves out and writes `doc/crossings.rst` |
| `make views` | writes Touchstone files of the transistors and the model at each corner into `build/views/` |
| `make yield`, `make linearity`, `make gain-change`, `make iref-ends` | the long records |
| `make logic`, `make flow`, `make logic-netlist` | the logic's Icarus testbenches, its routing, and its transistor-level netlist into `ip/` |

CI runs `.ci/run`, which installs make and git and calls `make setup` and `make test`. In the
run of the `lna` column it took 164.6 CPU-minutes (`/usr/bin/time`, fresh clone, empty HOME) and
27.1 minutes on 8 cores, over the budget of 90. The last commit before the change took 178.4
on the same machine that day, where the same testbenches took 80.2 in an earlier session, so the
machine's speed set the overrun; it stands in `signoff/pending`.

## Files

| Path | Contents |
|---|---|
| `ip/` | `lna.sp` (`lna` and `lna_open`), `lna_gs.sp` (`lna_gs` and `lna_gs_open`), `lna_core.sp`, `lna_step.sp`, `ctrl_driver.sp`, `transformer.sp`, `inductor.sp`, `notch.sp` and the routed logic `lna_ctrl.sp` (generated) |
| `rtl/`, `flow/` | the control logic and its OpenROAD flow |
| `layout/` | the layout scripts of the core and the gain step |
| `bench/` | the testbenches, the package, mixer input, reference and control levels, and the logic's testbenches under `logic/` |
| `measure/` | the post scripts, the `wake` command testbench, and the datasheet, records and crossings writers |
| `sizing/`, `model/` | gm/ID tables and device sizes, and the Python model of gain and noise in high gain |
| `signoff/`, `crossings/`, `records/` | the sign-off configurations with the locked limits and the pending list, the corners CI leaves out, and the long records |
| `tests/` | the tests, their cases and the planted faults |
| `doc/` | the datasheet, the design review, the design failures and the records |

## Open items

Every binding row is met at the four sign-off corners by both top levels. `signoff/pending`
lists what is not met yet:

- S11 of `lna` reaches -9.05 dB at slow_hot, against the -9.5 dB margin target.
- The gain step adds 161.6 fF at OUT when off, against its own row's 60 fF. Three recorded
  attempts show it out of reach (`doc/attempts/`).
- At the crossings of the passives (`make crossings`, extracted core and gain step), S11 misses with the inductors high and
  the couplings low (-7.39 dB on `lna` at slow_hot, -7.99 dB at slow_cold; -7.56 dB on `lna_gs`
  at slow_hot), and `lna_gs` misses S21 in high gain (9.69 dB at worst), its gain step
  (7.90 dB) and its low-gain NF (8.03 dB) at slow_hot.
- `lna` is not run asleep, so its isolation asleep has no figure. `lg` runs on `lna_gs` only.
- The model serves `lna` only, and the control drivers are not drawn.
