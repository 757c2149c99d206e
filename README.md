# stadac

stadac is an 8-bit, 20 MS/s segmented current-steering DAC hard macro on SKY130 at 1.8 V, for a microcontroller's
analog peripheral set. It steers 255 identical cascoded PMOS unit sources of 3.92 uA into two outputs, so the
full-scale current is 1 mA. A reference loop forces the 0.5 V reference across an on-chip res_high_po resistor and
sets the gate bias of the array. A power-down pin parks the bias nodes and the switches and gates the clock.

This first cut holds every block as transistors, with the decoder as RTL. Corners beyond typical, mismatch sign-off
and the drawn array are the next work.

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
```

The segmentation is 15 MSB cells of 16 units, 3 NSB cells of 4 units, and binary cells of 2 and 1 units. The
decoder registers the code on the rising clock edge, and each cell's retiming flip-flop captures on the falling
edge, so every switch fires on the same edge whatever the decoder's delay. The output lags the code by 1.5 clock
periods. Each driver pulls both switch gates low together for a short overlap at every transition
(make before break), so the cell's current always has a path and its common node barely moves.

| pin | direction | function |
|---|---|---|
| AVDD | supply | array, reference loop and cascode bias, 1.62 to 1.98 V |
| DVDD | supply | flip-flops, drivers, clock gate and logic, same rail as AVDD |
| VSS | ground | the only substrate tie |
| CLK | input | 20 MHz sample clock |
| D[7:0] | input | code, registered on the rising CLK edge |
| PD | input | power-down, asynchronous, active high |
| VREF | input | 0.5 V reference |
| IOUTP, IOUTN | output | code × 3.92 uA and the rest, into 500 Ohm and 2 pF each |

## Results

Every figure below comes from the schematic (no block is drawn yet), simulated in ngspice with the PDK's models.
The run that made each one is named beside it.

The circuits have not changed since commit b90171c. Each `signoff sim` run below covered the four corners of the
specification unless a corner is named. `make mc` is recorded in doc/ under "Mismatch run at ss_cold".

| row | limit | figure | corners | run |
|---|---|---|---|---|
| sine_typ, SFDR of the 512-sample sine | 56 dBc or more | 60.4 dBc (ideal 8-bit record: 62.6) | tt | `signoff sim sine --corner tt`, 49 CPU minutes |
| function, settled-sample error | 1 LSB or less | 0.012 to 0.022 LSB | all four | `signoff sim function` |
| wakeup, PD falling to code 255 within 0.5 LSB | 3 us or less | 1.08 to 1.50 us (worst ss_cold_rhigh) | all four | `signoff sim wakeup` |
| startup, supplies settled to code 255 within 0.5 LSB | 3 us or less | 0.23 to 0.35 us (worst ss_cold_rhigh) | all four | `signoff sim startup` |
| loop_pm, reference loop phase margin | 50 deg or more | 65.5 to 71.5 deg (worst ss_cold) | all four | `signoff sim loop` |
| power at 20 MS/s, 2.29 MHz full-scale sine | 4.2 mW or less | 2.28 mW, decoder not included | tt | `signoff sim power --corner tt` |
| standby, PD high with the clock running | 5 uA or less | 12.3 uA, **missed**, decoder not included | ff_hot | `signoff sim standby` |
| dnl, worst of 30 seeds | 0.5 LSB or less | 0.17 LSB | tt | `.ci/run` on a fresh clone of commit ea4f4c0 (`signoff run`) |
| inl, endpoint fit, worst of 30 seeds | 1.0 LSB or less (stretch 0.5) | 0.22 LSB | tt | the same `.ci/run` |
| dnl, worst of 30 seeds | 0.5 LSB or less | 0.17 LSB | ss_cold | `make mc CORNER=ss VDD=1.62 T=-40 SEEDS=30` |
| inl, endpoint fit, worst of 30 seeds | 1.0 LSB or less (stretch 0.5) | 0.22 LSB | ss_cold | `make mc CORNER=ss VDD=1.62 T=-40 SEEDS=30` |

The function bench also prints the figures that show the switching scheme at work:

| corner | worst switch-gate crossing | worst common-node excursion | source Vsd less Vdsat | LSB (differential) |
|---|---|---|---|---|
| tt | 0.287 V | 0.104 V | 0.204 V | 3.92 mV |
| ss_cold | 0.130 V | 0.121 V | 0.172 V | 4.74 mV |
| ss_cold_rhigh | 0.131 V | 0.125 V | 0.155 V | 3.55 mV |
| ff_hot | 0.445 V | 0.163 V | 0.251 V | 4.42 mV |

The loop bench prints the amplifier tail's Vsd margin, 0.21 V at its lowest (ss_cold), and a unity-gain frequency
of 2.2 to 3.1 MHz. The full-scale current moves by several percent with mismatch because of the reference
amplifier's offset (see the design note "Full scale moves with mismatch"), which no row binds.

The `.ci/run` of commit ea4f4c0 on a fresh clone ran every row at its corners again and printed the same figures
(SIGNOFF OPEN, with only the pending rows failing, in 63.5 minutes on 8 cores). Its runs drew the plots in doc/
(linearity.png from static seed 1 at tt, spectrum.png from sine at tt, wakeup.png from wakeup at ff_hot), made by
doc/plots.py, which names the run in each title.

Figures not yet met, and every part of the specification not built yet, are listed in `signoff/pending`, which CI
prints.

## Use

```
make typ                                      # sine bench at typical, prints SFDR
make corners CORNER=ss VDD=1.62 T=-40         # the same bench at one corner
make mc CORNER=ss VDD=1.62 T=-40 SEEDS=30     # static sweep for each fixed seed, worst endpoint INL and DNL
make check                                    # measurement tests and `signoff run`, then signoff/pending
```

`make typ` and `make check` set up what they need on a fresh machine (the Python packages of requirements.txt and
the decoder compiled for Icarus).

The project needs these tools on the machine: ngspice 45 or later (with d_cosim), Icarus Verilog, Python 3 with
pip, and `signoff`, the sign-off command. `make check` runs `signoff run` on every configuration in signoff/. Only
a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block; stadac_array.sp is generated by cells/gen_array.py |
| rtl/ | the decoder in SystemVerilog |
| benches/ | ngspice decks on one fixture, and the decoder's d_cosim bridge |
| stadac_measure/ | measurements in Python (linearity, spectrum, settling, fit, phase margin) |
| tests/ | pytest tests of the measurements, and the code sequences the benches play (tests/cases) |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| doc/ | design review, design notes and recorded runs |
