# stadac

stadac is an 8-bit, 20 MS/s segmented current-steering DAC hard macro on SKY130 at 1.8 V, for a microcontroller's
analog peripheral set. It steers 255 identical cascoded PMOS unit sources of 3.92 uA into two outputs, so the
full-scale current is 1 mA. A reference loop forces the 0.5 V reference across an on-chip res_high_po resistor and
sets the gate bias of the array. A power-down pin parks the bias nodes and the switches and gates the clock.

Every block is a transistor circuit, and the unit array is drawn by a short KLayout script, checked by DRC and
LVS, and simulated from its extracted netlist. The decoder is RTL, placed and routed by the stock OpenROAD flow,
and the power and standby benches run its routed gate netlist on the PDK's transistor cells. A real-number model
of the analog part in SystemVerilog, whose every parameter comes from transistor runs, checks the decoder in
Icarus and plays the long sine record. doc/datasheet.md is written from the sign-off runs by `make datasheet`.

## Block diagram

```
 logic, rtl/stadac_decoder.sv               analog, cells/ (transistors)

 D[7:0] ─► register ─► decoders ─► T[19:0] ─► 20 × stadac_retime ─► 20 × stadac_swdrv ─► 20 × stadac_switch ─┬─► IOUTP
 CLK ───► (rising edge)            CLK ─► stadac_clkgate ─► (falling edge)                   ▲ C[19:0]       └─► IOUTN
 PD ────► reset synchroniser       PD ──► clamps on VBP, VCASC, amplifier, clock             │
                                   VREF ─► stadac_refamp ─► VBP ─► stadac_array, 255 units ──┘
                                              ▲              └──► stadac_refcell, 8 units ─► Rref
                                              └──────── FB ◄─────────────────────────────────┘
                                   stadac_casbias ─► VCASC to the array and the reference cell
                                   stadac_swbias ──► VL, the on level of every driver
                                   stadac_bandgap, stadac_bgamp, stadac_bgtrim ─► stadac_refsel ─► VREF (REFSEL high)
```

The segmentation is 15 MSB cells of 16 units, 3 NSB cells of 4 units, and binary cells of 2 and 1 units. The
decoder registers the code on the rising clock edge, and each cell's retiming flip-flop captures on the falling
edge, so every switch fires on the same edge whatever the decoder's delay. The output lags the code by 1.5 clock
periods. Each driver lets the off-going gate rise only once the other gate is low (make before break), so the
cell's current always has a path. An on gate sits at VL, which a replica loop sets so that every on cell's
common node stays near 1.875 x VREF: the switch is saturated up to the full-scale output at every corner, and
the cascode keeps its headroom at 1.62 V. VBP and VCASC carry MOS capacitors to AVDD that a switch takes off the
line in power-down, so they keep their charge.

| pin | direction | function |
|---|---|---|
| AVDD | supply | array, reference loop and cascode bias, 1.62 to 1.98 V |
| DVDD | supply | flip-flops, drivers, clock gate and logic, same rail as AVDD |
| VSS | ground | the only substrate tie |
| CLK | input | 20 MHz sample clock |
| D[7:0] | input | code, registered on the rising CLK edge |
| PD | input | power-down, asynchronous, active high |
| VREF | input | 0.5 V reference from a source of 1 kOhm or less, used while REFSEL is low |
| REFSEL | input | high selects the on-chip bandgap, low the VREF pin; static, on DVDD |
| TRIM[6:0] | input | full-scale trim of the on-chip reference, 0.4 % a step; static, on DVDD |
| IOUTP, IOUTN | output | code × 3.92 uA and the rest, into 500 Ohm and 2 pF each |

## Results

The figures below come from the fresh-clone `.ci/run` of commit edd2fa7 on 2 cores (`taskset -c 0,1`), run alone (`signoff run` on both configurations:
SIGNOFF PASS for the array; SIGNOFF OPEN for the macro, every row met but switch_sum and cnode_excursion, which stand open on the pending list), unless another run is named. doc/datasheet.md and the plots were written from
the same run. The circuit is that of commit 8820582; the benches' time settings and the model's transition terms came after it. Every block is simulated from its schematic except the unit array, which is the extracted layout
(capacitance only), in ngspice with the PDK's models. The mismatch rows run seeds 1 to 30 at each of the four
corners.

| row | limit | figure | corners | source |
|---|---|---|---|---|
| sine_typ, SFDR of the 512-sample sine | 56 dBc or more | 62.7 dBc (ideal 8-bit record: 62.6) | tt | schematic, extracted array |
| function, settled-sample error | 1 LSB or less | 0.042 to 0.107 LSB (worst tt) | all four | schematic, extracted array |
| wakeup, PD falling to code 255 within 0.5 LSB | 3 us or less | 0.81 to 1.81 us (worst ss_cold_rhigh) | all four | schematic, extracted array |
| startup, supplies settled to code 255 within 0.5 LSB | 3 us or less | 0.58 to 0.81 us (worst ss_cold_rhigh) | all four | schematic, extracted array |
| loop_pm, reference loop phase margin | 50 deg or more | 69.7 to 76.5 deg (worst ff_hot), by double injection at FB (`signoff sim` of the loop bench, circuit of commit f275981) | all four | schematic, extracted array |
| power at 20 MS/s, 2.29 MHz full-scale sine | 4.2 mW or less | 2.51 mW | tt | schematic, extracted array, decoder's gate netlist |
| standby, PD high with the clock running | 5 uA or less | 2.21 uA; 2.33 uA with the on-chip reference's blocks parked (fresh-clone CI of commit f275981) | ff_hot | schematic, extracted array, decoder's gate netlist |
| dnl, worst of 30 seeds | 0.5 LSB or less | 0.050 to 0.170 LSB (worst ss_cold_rhigh, seed 25) | all four | schematic, extracted array |
| inl, endpoint fit, worst of 30 seeds | 1.0 LSB or less (stretch 0.5) | 0.045 to 0.246 LSB (worst ss_cold_rhigh, seed 20) | all four | schematic, extracted array |
| weight_error, the array's own row | 0.25 LSB or less (the project's) | 0.117 LSB, worst of 30 seeds | all four | extracted array |
| model_inl, model against transistors, endpoint INL code by code | 0.2 LSB or less | 0.0009 to 0.0017 LSB over 30 seeds | ss_cold | model from schematic blocks and extracted array |
| sfdr (stretch), model, 4096-sample 2.29 MHz sine | 56 dBc or more | 61.9 dBc, worst of 30 seeds | ss_cold | model from schematic blocks and extracted array |
| logic_bench, decoder and model in Icarus | 0 failures | 0 of 16119 checks | none | decoder RTL and model |
| logic_reset, unknown outputs after PD | 0 | 0 | none | decoder RTL and model |
| flow_route, routing and DRC violations | 0 | 0 | the flow's slow and fast corners | routed decoder |
| flow_setup, flow_hold, slack with a 5 % derate | 0 ns or more | 20.77 ns setup, 0.236 ns hold | the flow's slow and fast corners | routed decoder |

The project's own rows, in signoff/stadac.toml:

| row | target | figure | corners |
|---|---|---|---|
| sine_target, the sine row's run | 60 dBc or more | 62.7 dBc | tt |
| switch_margin, on switch's Vsd less Vdsat at code 255 | 0 V or more | 0.030 V (ff_hot) to 0.271 V | all four |
| switch_sum, least sum of a cell's switch currents through a transition | 0.9 or more | 0.10 (ff_hot) to 0.17, pending | all four |
| cnode_excursion, common node through a transition | 0.05 V or less | 0.093 to 0.155 V (ss_cold_rhigh), pending | all four |
| loop_pm_target | 60 deg or more | 69.7 to 76.5 deg (worst ff_hot), as loop_pm | all four |
| wakeup_target | 2 us or less | 1.81 us at worst (ss_cold_rhigh) | all four |
| wakeup_overshoot | 10 % or less | 8.7 % at worst (ss_cold) | all four |
| model_inl_nominal, the planted fault's short row | 0.2 LSB or less | 0.0010 LSB | ss_cold |

The decoder's routed gate netlist draws 1.83 uA of the standby figure and about 5 uW of the power figure. The
on-level loop and the bias lines' changes together took the power figure from 2.29 to 2.51 mW. The function bench also prints the figures that show the switching
scheme at work:

| corner | gate crossing | common-node excursion | least switch-current sum | on switch Vsd less Vdsat | array margin | crossing skew | LSB (differential) |
|---|---|---|---|---|---|---|---|
| tt | 0.542 V | 0.114 V | 0.14 (cell 19) | 0.145 V | 0.404 V | 35 ps | 3.92 mV |
| ss_cold | 0.297 V | 0.145 V | 0.17 (cell 17) | 0.103 V | 0.206 V | 68 ps | 4.75 mV |
| ss_cold_rhigh | 0.317 V | 0.155 V | 0.14 (cell 17) | 0.271 V | 0.279 V | 86 ps | 3.56 mV |
| ff_hot | 0.824 V | 0.093 V | 0.10 (cell 19) | 0.030 V | 0.465 V | 97 ps | 4.43 mV |

Wake-up overshoots its final current by 8.7 % at most (ss_cold).

### On-chip reference

With REFSEL high a current-mode bandgap on the PDK's vertical pnp replaces the VREF pin. Its current is mirrored,
through binary trim legs switched at their gates, into a resistor of the reference resistor's own geometry, so the
full scale keeps no sheet resistance and TRIM[6:0] sets it once, at 25 C and 1.8 V. The bandgap is parked while PD
is high or REFSEL is low, and every locked row runs on the VREF pin. The figures below come from `signoff sim` on
the working tree of commit 8277bfc (schematic blocks, extracted array); the note on the bandgap and the note on the
trim search hold them in full.

| figure | limit (the project's) | figure | corners |
|---|---|---|---|
| full scale after the trim, against 1 mA (`trim`) | 0.5 % or less | 0.311 % at worst (ff_hot), codes 18 to 92 | all four, 5 seeds |
| full-scale drift over -40 to 85 C with the trim code held, at the corner's supply (`trim`) | 1.5 % or less | 0.41 to 1.61 %, missed at ss_cold (1.614 %) and ss_cold_rhigh, pending | all four, 5 seeds |
| untrimmed full scale at the middle code | reported | 0.874 to 1.244 mA | all four, 30 seeds (`make trim`) |
| bandgap current's drift over -40 to 85 C (`bandgap`) | 1.5 % or less | 0.77 to 1.21 % (worst ss_cold) | all four |
| bandgap loop's phase margin (`bandgap`) | 60 deg or more | 81.3 deg at worst | all four |
| VREF within 0.1 % after the supply ramps in 10 ns or 1 us (`bandgap_start`) | 1 us or less | 0.54 to 1.08 us, missed at ss_cold_rhigh, pending | all four |
| reference loop's phase margin with the bandgap (`loop`, refsel = 1, double injection at FB, circuit of commit f275981) | 60 deg or more | 57.3 deg (ff_hot) to 66.2 deg, missed at ff_hot, pending | all four |
| wake-up with the bandgap (`wakeup`, refsel = 1) | 3 us or less | 0.76 to 1.68 us | all four |
| standby with REFSEL high (`standby`, refsel = 1) | 5 uA or less | 2.33 uA | ff_hot |
| power with the bandgap (`power`, refsel = 1) | 4.2 mW or less | 2.59 mW | tt |

The macro-level rows run at the middle code 64, not at each corner's trimmed code. `make trim` on 30 seeds meets the
residual on every run (0.33 % at worst) and misses the drift on 25 of 120 runs, by up to 2.36 % at ss_cold, always at
-40 C and 1.62 V.

Outside CI (recorded in doc/ under "Closing runs over corners" and in the note on dynamic linearity):

- `make sines` (commit 8820582, 13 runs, 69 minutes on 8 cores): SFDR 59.95 dBc at worst (ff, 1.62 V, 85 C, resistors low), 61.49 dBc at ss_cold, 61.79 dBc at ss_cold_rhigh, 62.76 dBc at ff_hot, 60.74 to 63.03 dBc at the crossings and 62.43 to 62.80 dBc on seeds 1 to 3 at tt, against the project's 58 dBc.
- `make crossings` (commit 8820582, six crossings, nominal device and seeds 1 and 2): every specification row met, wake-up 1.63 us at worst with 8.5 % overshoot at worst, so the 2 us wake-up and the 10 % overshoot hold there too. The on switch's margin at full scale falls to 0.015 V on the nominal device and -0.014 V on seed 2 at ff, 1.62 V, 85 C with the resistors low, and the crossing skew at ff, 1.62 V, 85 C reaches 365 ps (resistors high); both are on the pending list (design review S9, S10).
- The loop bench by double injection at the six crossings (`signoff sim signoff/extra/closing.toml loop`, circuit of commit f275981, nominal device and seeds 1 and 2): on the VREF pin 56.2 deg at worst (ff, 1.98 V, -40 C, resistors high), so the specification's 50 deg holds and the project's 60 deg is missed there; with REFSEL high 48.8 deg at the same crossing, below 50 deg. Both are on the pending list.
- `make pdphase` (commit 8820582): no runt clock pulse and no wrong code at eight phases of PD against the clock, at tt and ss_cold; settled within 0.5 LSB 0.96 to 1.13 us after PD falls.
- `make corners CORNER=ss VDD=1.62 T=-40` was last run on commit 44df053, before the switch on-level.
- Model against transistors (`make model-check`, nominal device, the sine bench's 512-sample record; recorded in the note on the model bench): the model gives 59.63 dBc against the transistors' 62.69 at tt (-3.06 dB), 60.80 against 61.49 at ss_cold (-0.69 dB) and 58.25 against 62.76 at ff_hot (-4.51 dB), the third harmonic being the largest spur each time. The target of 1 dB is met at ss_cold, where the stretch sfdr row runs, and missed at tt and ff_hot, where the model reads 3 to 4.5 dB worse than the transistors; model_transitions is on the pending list.

### CI's time

That CI run took 56 min 18 s on 2 cores, with 108.9 CPU minutes of sign-off runs (the time of `make check`'s two
`signoff run` commands), against the aims of 90 minutes there and 150 CPU minutes. `.ci/run` prints the run time of
each bench from each run's files, one ngspice a core. Against the CPU budget of the plan ("Cost of proof"):

| item | runs | minutes | budget |
|---|---|---|---|
| sine at tt | 1 | 18.8 | 12, over |
| function, wakeup and startup at four corners | 12 | 30.2 (15.4, 6.0, 8.8) | 30, over by 0.2 |
| static, 30 seeds at four corners | 120 | 28.8 | 30 |
| model, 30 seeds and the nominal device at ss_cold | 31 | 21.9 | 30 |
| power, standby, loop, flow, logic, the array's rows and its extraction | 9 and 122 | 8.0 | 10 |
| planted faults | 13 | 2.0 | 5 |
| all | 308 | 109.8 | 150 |

The transient benches gained most from `xtrtol`: the decoder's XSPICE bridges make ngspice cut the truncation
tolerance to 1 for the whole circuit, and the decks set it back to 3 (function, sine) or 7 (wakeup, startup), each
shown to keep the figures (see the note on transient CPU time). A run costs more CPU time on a full machine: the
static bench, whose deck changed little, took 43.6 minutes in the 8-core CI run of commit 4e64945 with eight runs
side by side, against 28.8 here. The
run is recorded in doc/ci_time.rst.

The plots in doc/ and doc/datasheet.md were drawn from the folders of the fresh-clone CI run of commit 7ff8435 on 8 cores by doc/plots.py and doc/datasheet.py, and each plot names its run in its title:
linearity.png from every static seed at ss_cold, spectrum.png from the sine at tt above the model's sine of the
seed with the least SFDR at ss_cold, wakeup.png from the slowest wake-up and loop.png from the least phase margin.

### Drawn array

![unit array](doc/array_layout.png)

The 255 units and 69 dummies sit on one 6.0 by 7.1 um tile, 18 by 18 with a ring of dummies, 129.1 by 131.6 um
in all. The 15 MSB cells are spread in common centroid about the centre, with the NSB and binary cells in the
middle. DRC (the PDK's KLayout deck and Magic's rules) finds no violation, netgen matches 648 devices and 23 ports,
and Magic extracts 4088 fF of wiring. doc/ describes the layout under "Unit array layout".

Figures not yet met, and every part of the specification not built yet, are listed in `signoff/pending`, which CI
prints.

## Use

```
make typ                                      # sine bench at typical, prints SFDR
make corners CORNER=ss VDD=1.62 T=-40         # the same bench at one corner
make mc CORNER=ss VDD=1.62 T=-40 SEEDS=30     # static sweep for each fixed seed, worst endpoint INL and DNL
make array CORNER=ss VDD=1.62 T=-40           # draw the array, DRC, LVS and extraction, then static on it
make model CORNER=ss VDD=1.62 T=-40 SEEDS=30  # model against the transistors on each seed, INL difference and SFDR
make model-check CORNER=tt                     # the sine bench against the model's copy of its record, nominal device
make logic                                    # the decoder's Icarus benches and reset test, then make flow
make flow                                     # the decoder through the stock OpenROAD flow, then its SPICE netlist
make datasheet                                # plots and doc/datasheet.md from the runs under build/signoff
make check                                    # measurement tests and `signoff run`, then signoff/pending
make crossings                                # closing runs at the crossings of the ranges, outside CI
make pdphase                                  # power-down at eight phases of the clock, outside CI
make sines                                    # the sine at the other corners, the crossings and seeds 1 to 3 at tt, outside CI
make trim                                     # the trim search on 30 seeds at the four corners, outside CI
```

`make typ`, `make model` and `make check` set up what they need on a fresh machine (the Python packages of requirements.txt,
KLayout's Python module among them, the decoder compiled for Icarus, its routed gate netlist under build/flow and
the array's GDS under build/array). Every
bench simulates the extracted array, so `signoff` extracts it first. `make array` prints DNL and INL of
ARRAY_SEEDS seeds (2 unless set) at the corner given. `make datasheet` reads the runs that `make check` leaves
under build/signoff (SIGNOFF_RUNS names another folder) and needs matplotlib, which requirements.txt lists.

The project needs these tools on the machine: ngspice 45 or later (with d_cosim), Icarus Verilog, Python 3 with
pip, Magic and netgen (which the sign-off command runs for DRC, LVS and extraction), OpenROAD-flow-scripts with
OpenROAD, Yosys and KLayout (FLOW_HOME names its flow folder), and `signoff`, the sign-off command. `make check`
runs `signoff run` on every configuration in signoff/ and prints each one's wall and CPU time, and `.ci/run` then
prints the run time of each bench, planted fault and cell check (`python3 -m stadac_measure.run_time build/signoff`). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block; stadac_array.sp is generated by cells/gen_array.py |
| rtl/ | the decoder in SystemVerilog |
| model/ | stadac_model.sv, the real-number model of the analog part |
| flow/ | the decoder's configuration, constraints and scripts for the stock OpenROAD flow, and its gate netlist to SPICE |
| benches/ | ngspice decks on one fixture, the decoder's d_cosim bridge and gate netlist, the model bench's decks, and the decoder's Icarus benches (benches/logic) |
| stadac_measure/ | measurements in Python (linearity, spectrum, settling, fit, phase margin) |
| tests/ | pytest tests of the measurements, the code sequences the benches play (tests/cases) and the planted faults (tests/faults) |
| layout/ | stadac_array.py, the klayout.db script that draws the unit array |
| signoff/ | the sign-off configurations (stadac.toml, array.toml), the specification's limits, the pending list, and the closing runs' corners in extra/ |
| doc/ | datasheet (generated by doc/datasheet.py, plots by doc/plots.py), design review, design notes and recorded runs |
