# phovec: 6-bit passive vector-modulator phase shifter, 28 GHz, IHP SG13G2

phovec is a phase shifter IP for the beamforming element of a 28 GHz TDD phased array on IHP SG13G2. It gives 64
states in 5.625 degree steps between two 100 ohm differential ports, draws no bias current in the RF path, and is
reciprocal, so one cell serves transmit and receive. Port A takes about 3 dB more power before it compresses, so
it should face the direction of higher power. A differential quadrature hybrid splits the signal into I and Q,
two X-type switch vector modulators weight each with a signed 6-bit code, and a differential Wilkinson combiner
sums them. A registered decoder turns the 6-bit phase word into the 24 active-low enables of the two modulators.

```
            +--------+  i   +---------+      +-----------+
 rf_a  ==== | qhyb   |======| vm (I)  |======|           |
 100 ohm    | 90 deg |      +---------+      |  wcomb    | ==== rf_b
 diff       | hybrid |  q   +---------+      |           |      100 ohm diff
            |  iso=R |======| vm (Q)  |======|           |
            +--------+      +---------+      +-----------+
                              ^  24 active-low enables
              phase[5:0] --> decoder (registered, clk, load, rst_n)
```

## Results

Every figure below comes from one run, `.ci/run` on a clean clone of commit 07fd1e7 (2026-12-21), which runs
`signoff run` on signoff/phovec.toml and signoff/vm.toml. The `.ci/run` of commit 373c71c, after a refactor of
the command benches' decks and the crossings, gave every figure again unchanged, in 1207 s. The I-path vm is drawn, and its extracted netlist
(capacitance only, unit switches of each bit merged) serves both paths of every bench, so every analog row below
is judged on the extracted vm. The hybrid and combiner are lumped models with Q = 15 and stay schematics by
design, and the decoder is its synthesised cell netlist. signoff's table marks such rows "met on the schematic"
for that reason. The worst corner is given, with the range over the five corners where the row has them. No trim
is applied anywhere.

| Row | Limit | Result | Worst at | Range | View | Status |
|---|---|---|---|---|---|---|
| RMS phase error, 64 states, 28 GHz | at most 4 deg | 1.60 deg | ss_hot | 0.46 to 1.60 | extracted vm | met |
| RMS gain error, 64 states, 28 GHz | at most 1.5 dB | 0.19 dB | ff_cold | 0.07 to 0.19 | extracted vm | met |
| Mean insertion gain, 28 GHz | at least -26 dB | -17.7 dB | ss_hot | -17.7 to -15.3 | extracted vm | met |
| S11, worst state, 26 to 32 GHz | at most -8 dB | -15.1 dB | ss_cold | -16.7 to -15.1 | extracted vm | met |
| S22, worst state, 26 to 32 GHz | at most -8 dB | -12.5 dB | ss_hot | -17.6 to -12.5 | extracted vm | met |
| Input P1dB, worst state, from either port, 28 GHz | at least +5 dBm | +6.2 dBm | ss_hot | 6.2 to 12.2 | extracted vm | met |
| IM3 slope against amplitude, share of the model's | 0.9 to 1.1 | 0.92 | ss_cold | 0.92 to 0.98 | extracted vm | met |
| IM3 slope against overdrive, share of the model's | 0.8 to 1.2 | 0.34 | ss_cold | 0.34 to 0.70 | extracted vm | missed, pending after three attempts |
| Mismatch RMS phase error, 8 states, 16 samples at tt | at most 4 deg | 0.45 deg | sample 13 | 0.26 to 0.45 | extracted vm | met |
| Mismatch RMS gain error, 8 states, 16 samples at tt | at most 1.5 dB | 0.08 dB | sample 3 | 0.06 to 0.08 | extracted vm | met |
| Function at tt, worst phase error of 8 words through the decoder | at most 4 deg | 0.52 deg | tt | | extracted vm | met |
| Function at every corner | at most 4 deg | 3.05 deg | ff_cold | 0.52 to 3.05 | extracted vm | met |
| Static supply current, drivers and decoder, tt | at most 1000 nA | 55 nA | tt | | extracted vm | met |
| Model against transistors, RMS phase difference, 64 states, 28 GHz | at most 1 deg | 0.023 deg | ff_hot | 0.012 to 0.023 | model against extracted vm | met |
| Decoder testbench failures, RTL and netlist | 0 | 0 | | | RTL and cell netlist | met |
| Decoder words checked | at least 64 | 64 | | | RTL and cell netlist | met |
| Decoder output bits unknown after reset | 0 | 0 | | | RTL and cell netlist | met |
| Decoder flow: routing violations | 0 | 0 | | | routed decoder | met |
| Decoder flow: worst setup slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.50 ns | slow | | routed decoder | met |
| Decoder flow: worst hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.09 ns | fast | | routed decoder | met |
| Driver outputs differing from the table, all 64 words at tt (own row) | 0 | 0 | tt | | extracted vm | met |
| vm function: codes -63 to +63 out of order (signoff/vm.toml) | 0 | 0 | | tt, ss_cold, ff_hot | extracted vm | met |
| vm DRC and LVS (signoff/vm.toml) | 0 errors, match | 0, match | | | layout | met |
| Stretch: RMS phase error across 26 to 32 GHz | at most 2.6 deg | 2.78 deg | ss_hot | 1.83 to 2.78 | extracted vm | missed at ss_cold and ss_hot |
| Stretch: input P1dB, from either port | at least +10 dBm | +6.2 dBm | ss_hot | 6.2 to 12.2 | extracted vm | missed at tt, ss_cold and ss_hot |

The IM3 slope against overdrive takes the overdrive from the extrapolated threshold of a Ron sweep of one
switch finger at the same corner (0.558 V at tt, 0.673 V at ss_cold). Against the constant-current threshold,
also printed, the same run would read 0.71 at tt. The row is out of reach in situ: the model's own square-law
switch, placed between the impedances around the vm, reads only 0.61 to 0.71 (design notes, three attempts), so
it stays on `signoff/pending` with its best figure, 0.70 at ff_cold. The Ron-modulation estimate of input P1dB,
from a two-tone run of 0 dBm a tone in the p1db bench, is printed beside the ramp figure (13.8 dBm at tt).

The two input P1dB rows are the exception to the run named above. They come from `signoff sim
signoff/phovec.toml p1db --corner CORNER` on commit 40cae6d, one run a corner, which ramps each state from port A
and then from port B and takes the worst. Port B is worst at every corner, because the vm's output nodes carry
100 ohm terminations against 50 ohm at its inputs. From port A alone the range is 8.9 to 15.0 dBm.

`signoff run signoff/phovec.toml` ended `SIGNOFF OPEN`: the one failing item, im3_slope_overdrive, is on
`signoff/pending`. `signoff run signoff/vm.toml` ended `SIGNOFF PASS`. Six faults are planted as patches, and
the run caught each:

| Fault | Patch touches | Caught by |
|---|---|---|
| the crossed pair of vm bit 5 wired and drawn straight | xschem/vm.sch and layout/vm.tcl | function_typical (172.9 deg) |
| the gate nets of vm bits 2 and 3 shorted after their gate resistors | xschem/vm.sch and layout/vm.tcl | model_phase (2.09 to 5.54 deg) |
| the decoder's phase halves swapped in the assembly | spice/phovec.spice | wiring_all_words (544) |
| two enables exchanged between the core's pins and the I vm | spice/phovec_core.spice | wiring_all_words (34) |
| one quadrant of the code table with its I and Q codes exchanged | rtl/code_table.mem | decoder_failures (154) |
| one unit of bit 4 left out of the drawn row | layout/vm.tcl | lvs of signoff/vm.toml |

The crossings of supply, temperature, process and passives (`make crossings`, outside CI, on the sources of
commit 28ef904) are in the design notes. The code table's five-corner record is `rtl/code_table_corners.txt`,
and the model's record of every state across the band at the five corners is
`doc/model_sweep.txt`.

## Ports

| Port | Direction | Function |
|---|---|---|
| rf_a_p, rf_a_n | RF | Differential port A, 100 ohm, 0 V DC (AC-couple the neighbouring block) |
| rf_b_p, rf_b_n | RF | Differential port B, 100 ohm, 0 V DC |
| clk | input | Rising edge loads the word when load is high |
| load | input | Load enable |
| rst_n | input | Asynchronous reset, active low, loads word 0 |
| phase[5:0] | input | Phase word, state k is k times 5.625 degrees |
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) and ground |

The core (`spice/phovec_core.spice`) has the RF ports, the 24 enables (`i_straight_n_5` to `q_cross_n_0`), vdd and
vss. `spice/phovec.spice` adds the decoder.

## Getting started

You need the tools of this machine's image on PATH: ngspice 45, OpenVAF, xschem, Yosys with read_slang, Icarus
Verilog, OpenROAD with the stock OpenROAD-flow-scripts at `FLOW_HOME` (default `/opt/orfs/flow`), Magic, KLayout and
netgen, a Python with the klayout module at `PYTHON_EXE` (default `/opt/eda/bin/python3`), the IHP SG13G2 kit
under `PDK_ROOT` (default `/opt/pdk`), and `signoff`, the project's sign-off tool, which judges every row of the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure is on the pending list, `signoff/pending`. Python packages (numpy, scipy, scikit-rf, matplotlib, pytest)
are installed into `build/venv` by the Makefile.

Two commands do all the set-up on a fresh machine:

```
make characterise   # the 64 states at tt: plots and a Touchstone file per state in build/characterise
make test           # tests of the measurement code, then signoff run on every configuration
```

`make code-table` chooses the code table again over the five corners from simulations of the core (the
`codesweep` and `codeverify` benches) and installs it in `rtl/code_table.mem` with its record. Run it whenever
the core changes. Longer runs that no CI row needs are make targets too: `make model-sweep` (every state from 26
to 32 GHz and the compression of every state at the five corners, with the Verilog-A model, about 6 minutes),
`make flow` (the decoder through the stock flow into build/flow, about 4 minutes), `make crossings` (the shortest
benches at the crossings of the corners, about 7 minutes), `make im3-study` (the IM3 mechanisms, about 40
minutes), `make vm-nodes` and `make vm-ports` (the vm's node capacitance and the impedances around it, which set
the end capacitors and the vmcodes bench), `make layout-plot` and `make plots`.

## How it is verified

Every bench is a plain ngspice deck in `benches/` with its measurement in Python, or a command of the project
that runs its own simulations. `signoff run signoff/phovec.toml` runs each at the corners of its rows and holds
every figure to the specification.

| Bench | Drives | Figures | Longest run |
|---|---|---|---|
| sparam | phovec_core, 64 states, S-parameters 26 to 32 GHz, four 50 ohm ports, mixed-mode in scikit-rf | phase_rms_deg gain_rms_db il_mean_db s11_max_db s22_max_db phase_rms_band_deg reciprocity_error_max | 25 s |
| p1db | phovec_core at 28 GHz, available power ramped from -10 to +25 dBm in states 0, 16 and 8 from each port, then two tones | ip1db_dbm, the worst of each port and the Ron-model estimate | 633 s |
| im3 | one vm at code +63, two tones at 27.5 and 28.5 GHz, three amplitudes and three gate drives, and a Ron sweep of one switch finger | amplitude_slope_ratio overdrive_slope_ratio and both thresholds | 56 s |
| mismatch | phovec_core, states 0, 8 to 56, 28 GHz, one mismatch sample a run | phase_rms_deg gain_rms_db | 3 s |
| tran | phovec with the transistor decoder, words 0, 11, 22, 29, 39, 44, 49 and 58, 3.4 ns apart, carrier on in each window | phase_error_max_deg, only when every enable equals the table and every I vm gate has settled; gate_settle_ns | 415 s |
| idle | phovec after reset and one load, clock stopped | idd_na | 52 s |
| wiring | phovec with the transistor decoder, all 64 words, carrier off | enable_mismatches words_loaded | 353 s |
| model | `benches/model.py compare`: the extracted vm alone in 13 states to fit each pair of the Verilog-A vm, then the core with the model and with the extracted vm, 64 states at 28 GHz | phase_diff_rms_deg and its mean and worst | 23 s |
| decoder | `tb/run.py`: the self-checking testbench and the reset test in Icarus, on the RTL and on the cell netlist | failures words_checked reset_unknown_bits | 1 s |
| flow | `flow/run.py`: the decoder through the stock OpenROAD flow, then OpenSTA at the slow and the fast Liberty corner | route_violations setup_slack_ns hold_slack_ns | 218 s |
| vmcodes | one vm between the impedances it sees in the core, codes -63 to +63 at 28 GHz (signoff/vm.toml) | order_errors | 65 s for all three corners |

Each time is the wall time of the slowest run of that bench, one ngspice thread, in the `.ci/run` of commit
07fd1e7 on 8 cores with the whole run in parallel. That CI run took 1269 s of wall time and 99 CPU minutes: 719 s
for the rows of signoff/phovec.toml, 384 s for its five planted faults, and about 90 s for signoff/vm.toml with
its DRC, LVS, vmcodes at three corners and the layout fault. The p1db bench now ramps both ports, and its time
is from the `.ci/run` of commit dfa37e8 (633 s at ss_hot, from its deck's start to its post's end). That CI run
took 1555 s of wall time and 128 CPU minutes: 1014 s for the rows of signoff/phovec.toml, 379 s for its faults,
and the rest for signoff/vm.toml. Every figure of that run equals the one given above.

The AC benches set the enables from the code table through 1 kohm sources. The tran and wiring benches clock
the words through the transistor-level decoder, which Yosys maps to sg13g2 cells (`rtl/synth.ys`) and
`rtl/write_spice.py` writes as SPICE. The wiring bench loads all 64 words and compares the output of every gate
driver inside both vms with the code table, because a swapped phase or enable wire anywhere between the decoder
and the drivers can hide from any eight words.

The Verilog-A vm (`model/vm.va`) is compiled by OpenVAF into `build/model/vm.osdi`. The model bench fits its
parameters at each corner from simulations of the extracted vm, so the model follows the layout. The decoder
testbench checks every word against the table and against rules that do not come from the table: the signs of
I and Q follow the quadrant of the word's phase, the larger of |I| and |Q| follows the larger of |cos| and |sin|,
and |I| and |Q| move monotonically within each quadrant. The code search obeys the same rules.

The vm layout (`layout/vm.tcl`) is drawn by Magic in batch with the kit's device generators, and
`layout/layers.py` adds the resistor marker layers that Magic leaves out. `signoff extract` gives Magic's
extraction, and `layout/parallel.py` merges the unit switches of each bit into one device with the summed
junction areas, because 294 separate fingers made the transient benches four times slower. signoff checks that
the merged netlist matches the schematic and holds Magic's capacitance. signoff/vm.toml simulates Magic's own.

## Files

| Folder | Holds |
|---|---|
| xschem/ | qhyb, vm and wcomb schematics and symbols |
| layout/ | the Magic Tcl script of the vm, the step that adds the resistor layers, the merge of parallel devices and the plot script |
| spice/ | phovec_core.spice and phovec.spice |
| rtl/ | decoder.sv, the code table and its five-corner record, its search script, the synthesis script and the SPICE writer |
| model/ | the Verilog-A vm |
| tb/ | the decoder testbench, the reset test and the script that runs both |
| flow/ | the stock-flow configuration of the decoder, its constraints, its script and its timing script |
| benches/ | ngspice decks and their Python measurements, the model bench, the crossings script and the IM3 study |
| signoff/ | phovec.toml and vm.toml, the locked phovec.limits.toml and vm.limits.toml, and the pending list |
| tests/ | tests of the measurement and build code, and the planted faults in tests/faults |
| doc/ | datasheet, design review, design notes, the model's sweep record and plots |
