# phovec: 6-bit passive vector-modulator phase shifter, 28 GHz, IHP SG13G2

phovec is a phase shifter IP for the beamforming element of a 28 GHz TDD phased array on IHP SG13G2. It gives 64
states in 5.625 degree steps between two 100 ohm differential ports, draws no bias current in the RF path, and is
reciprocal, so one cell serves transmit and receive. Port A takes about 2.5 dB more power before it compresses, so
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

Every figure below comes from one run, `.ci/run` on a clean clone of commit 145479e (2026-12-21), which runs
`signoff run` on signoff/phovec.toml and signoff/vm.toml, unless another run is named. The `.ci/run` of commits
401cfd2 and a0da3e3 gave every figure of the table unchanged, the latter in 27 min 55 s. The I-path vm is drawn, and a reduced view of Magic's RC
extraction, with the resistance and capacitance of its wiring, serves both paths of every bench, so every
analog row below is judged on the drawn vm with its wiring. The view rows hold that view to Magic's full RC
netlist. The hybrid and combiner are lumped models with Q = 15 and stay schematics by design, and the decoder is
its synthesised cell netlist. signoff's table marks such rows "met on the schematic" for that reason. The worst
corner is given, with the range over the five corners where the row has them. No trim is applied anywhere.

| Row | Limit | Result | Worst at | Range | View | Status |
|---|---|---|---|---|---|---|
| RMS phase error, 64 states, 28 GHz | at most 4 deg | 1.60 deg | ss_hot | 0.48 to 1.60 | RC view of the vm | met |
| RMS gain error, 64 states, 28 GHz | at most 1.5 dB | 0.19 dB | ff_cold | 0.08 to 0.19 | RC view of the vm | met |
| Mean insertion gain, 28 GHz | at least -26 dB | -17.9 dB | ss_hot | -17.9 to -15.8 | RC view of the vm | met |
| S11, worst state, 26 to 32 GHz | at most -8 dB | -14.7 dB | ss_cold | -15.8 to -14.7 | RC view of the vm | met |
| S22, worst state, 26 to 32 GHz | at most -8 dB | -10.7 dB | ss_hot | -13.6 to -10.7 | RC view of the vm | met |
| Input P1dB, worst state, from either port, 28 GHz | at least +5 dBm | +6.6 dBm | ss_hot | 6.6 to 12.7 | RC view of the vm | met |
| IM3 slope against amplitude, share of the model's | 0.9 to 1.1 | 0.92 | ss_cold | 0.92 to 0.98 | RC view of the vm | met |
| IM3 slope against overdrive, share of the model's | 0.8 to 1.2 | 0.34 | ss_cold | 0.34 to 0.71 | RC view of the vm | missed, pending after three attempts |
| Mismatch RMS phase error, 8 states, 16 samples at tt | at most 4 deg | 0.60 deg | sample 2 | 0.48 to 0.60 | RC view of the vm | met |
| Mismatch RMS gain error, 8 states, 16 samples at tt | at most 1.5 dB | 0.08 dB | sample 7 | 0.07 to 0.08 | RC view of the vm | met |
| Function at tt, worst phase error of 8 words through the decoder | at most 4 deg | 0.79 deg | tt | | RC view of the vm | met |
| Function at every corner | at most 4 deg | 2.80 deg | ss_hot | 0.73 to 2.80 | RC view of the vm | met |
| Static supply current, drivers and decoder, tt | at most 1000 nA | 66 nA | tt | | RC view of the vm | met |
| Model against transistors, RMS phase difference, 64 states, 28 GHz | at most 1 deg | 0.18 deg | ff_cold | 0.13 to 0.18 | model against the RC view | met |
| Decoder testbench failures, RTL and netlist | 0 | 0 | | | RTL and cell netlist | met |
| Decoder words checked | at least 64 | 64 | | | RTL and cell netlist | met |
| Decoder output bits unknown after reset | 0 | 0 | | | RTL and cell netlist | met |
| Decoder flow: routing violations | 0 | 0 | | | routed decoder | met |
| Decoder flow: worst setup slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.50 ns | slow | | routed decoder | met |
| Decoder flow: worst hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.14 ns | fast | | routed decoder | met |
| Driver outputs differing from the table, all 64 words at tt (own row) | 0 | 0 | tt | | RC view of the vm | met |
| View against Magic's full RC netlist, RMS phase difference, 64 states, tt (own row) | at most 0.1 deg | 0.014 deg | tt | | both | met |
| View against Magic's full RC netlist, largest gain difference, tt (own row) | at most 0.05 dB | 0.028 dB | tt | | both | met |
| View against Magic's full RC netlist, worst S11 and S22, tt (own rows) | at most 0.5 dB | 0.018 and 0.019 dB | tt | | both | met |
| vm function: codes -63 to +63 out of order (signoff/vm.toml) | 0 | 0 | | tt, ss_cold, ff_hot | Magic's full RC netlist | met |
| vm DRC and LVS (signoff/vm.toml) | 0 errors, match | 0, match | | | layout | met |
| Stretch: RMS phase error across 26 to 32 GHz | at most 2.6 deg | 2.80 deg | ss_hot | 1.69 to 2.80 | RC view of the vm | missed at ss_cold (2.68) and ss_hot |
| Stretch: input P1dB, from either port | at least +10 dBm | +6.6 dBm | ss_hot | 6.6 to 12.7 | RC view of the vm | missed at tt (9.9), ss_cold (6.8) and ss_hot |

The redrawn wiring was also aimed past the limits, at a mean gain of -15.5 dB at the worst corner, an input
P1dB of +10 dBm from either port and a band phase error of 2.6 deg at every corner. It reached -17.9 dB, +6.6
dBm and 2.80 deg, so none of the three aims was met. The redraw took back what the first drawing's wiring cost
(a mean gain of -16.4 to -18.5 dB with its resistance, against -15.8 to -17.9 dB now and -15.3 to -17.7 dB on
the capacitance-only extraction), and the wiring now adds at most 3.7% to a bit's on-resistance (design notes).
Going further needs a change of the switch row or of the passives, which this redraw did not make.

Input P1dB is the worst of states 0, 16 and 8 ramped from port A and then from port B. Port B is worst at every
corner, because the vm's output nodes carry 100 ohm terminations against 50 ohm at its inputs. From port A alone
the range is 9.0 to 15.1 dBm. The Ron-modulation estimate, from a two-tone run of 0 dBm a tone in the same
bench, is printed beside it (14.1 dBm at tt). The IM3 slope against overdrive takes the overdrive from the
extrapolated threshold of a Ron sweep of one switch finger at the same corner (0.558 V at tt, 0.673 V at
ss_cold). Against the constant-current threshold, also printed, the same run would read 0.72 at tt. The row is
out of reach in situ: the model's own square-law switch, placed between the impedances around the vm, reads only
0.61 to 0.71 (design notes, three attempts), so it stays on `signoff/pending` with its best figure, 0.71 at
ff_cold. The sparam bench also prints the worst mode conversion, common-mode output against differential,
either direction: -33.0 dB at ss_hot to -36.6 dB at ff_cold.

`signoff run signoff/phovec.toml` ended `SIGNOFF OPEN`: the one failing item, im3_slope_overdrive, is on
`signoff/pending`. signoff reports that item as an error rather than a miss, because it takes the locked
out_of_reach entries as paths of record files while they name sections of the design notes. `signoff run
signoff/vm.toml` ended `SIGNOFF PASS`, with the vm extracted with its resistance. Six faults are planted as
patches, and the run caught each:

| Fault | Patch touches | Caught by |
|---|---|---|
| the crossed pair of vm bit 5 wired and drawn straight | xschem/vm.sch and layout/vm.tcl | phase_rms (69.4 to 72.5 deg) |
| the gate nets of vm bits 2 and 3 shorted after their gate resistors | xschem/vm.sch and layout/vm.tcl | model_phase (2.18 to 5.68 deg) |
| the decoder's phase halves swapped in the assembly | spice/phovec.spice | wiring_all_words (528) |
| two enables exchanged between the core's pins and the I vm | spice/phovec_core.spice | wiring_all_words (24) |
| one quadrant of the code table with its I and Q codes exchanged | rtl/code_table.mem | decoder_failures (154) |
| one unit of bit 4 left out of the drawn row | layout/vm.tcl | lvs of signoff/vm.toml |

The crossings of supply, temperature, process and passives (`make crossings`, outside CI, on the sources of
commit f7a3a3b) are in the design notes. The code table's five-corner record is `rtl/code_table_corners.txt`,
and the model's record of every state across the band at the five corners is `doc/model_sweep.txt`.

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
the end capacitors and the vmcodes bench), `make refit` (the hybrid and combiner fitted again for that node
capacitance, printed for typing into their schematics), `make currents` (the RMS currents of the RF wiring at +10 dBm, at tt
and the hot corners, about 2 minutes), `make layout-plot` and `make plots`.

## How it is verified

Every bench is a plain ngspice deck in `benches/` with its measurement in Python, or a command of the project
that runs its own simulations. `signoff run signoff/phovec.toml` runs each at the corners of its rows and holds
every figure to the specification.

| Bench | Drives | Figures | Longest run |
|---|---|---|---|
| sparam | phovec_core, 64 states, S-parameters 26 to 32 GHz, four 50 ohm ports, mixed-mode in scikit-rf | phase_rms_deg gain_rms_db il_mean_db s11_max_db s22_max_db phase_rms_band_deg reciprocity_error_max mode_conversion_db | 46 s |
| p1db | phovec_core at 28 GHz, available power ramped from -10 to +20 dBm in states 0, 16 and 8 from each port, then two tones | ip1db_dbm, the worst of each port and the Ron-model estimate | 795 s |
| im3 | one vm at code +63, two tones at 27.5 and 28.5 GHz, three amplitudes and three gate drives, and a Ron sweep of one switch finger | amplitude_slope_ratio overdrive_slope_ratio and both thresholds | 88 s |
| mismatch | phovec_core, states 0, 8 to 56, 28 GHz, one mismatch sample a run | phase_rms_deg gain_rms_db | 6 s |
| tran | phovec with the transistor decoder, words 0, 11, 22, 29, 39, 44, 49 and 58, 4.0 ns apart, carrier on in each window | phase_error_max_deg, only when every enable equals the table and every I vm gate has settled; gate_settle_ns | 551 s |
| idle | phovec after reset and one load, clock stopped | idd_na | 72 s |
| wiring | `benches/wiring.py`: phovec with the transistor decoder, words 0 to 31 and 32 to 63 as two ngspice runs side by side, carrier off | enable_mismatches words_loaded | 240 s |
| model | `benches/model.py compare`: the vm view alone in 13 states to fit each pair of the Verilog-A vm, then the core with the model and with the view, 64 states at 28 GHz | phase_diff_rms_deg and its mean and worst | 51 s |
| viewcheck | `benches/viewcheck.py`: the core with the vm view and with Magic's full RC netlist, 64 states, 26 to 32 GHz, at tt | phase_diff_rms_deg gain_diff_max_db s11_diff_db s22_diff_db | 142 s |
| decoder | `tb/run.py`: the self-checking testbench and the reset test in Icarus, on the RTL and on the cell netlist | failures words_checked reset_unknown_bits | 1 s |
| flow | `flow/run.py`: the decoder through the stock OpenROAD flow, then OpenSTA at the slow and the fast Liberty corner | route_violations setup_slack_ns hold_slack_ns | 250 s |
| vmcodes | Magic's full RC netlist of the vm between the impedances it sees in the core, codes -63 to +63 at 28 GHz (signoff/vm.toml) | order_errors | 111 s |

Each time is the wall time of the slowest run of that bench, one ngspice thread a run, in the `.ci/run` of commit
145479e on 8 cores with the whole run in parallel. That CI run took 1610 s of wall time and 151 CPU
minutes: 1147 s for the rows of signoff/phovec.toml, 220 s for its five planted faults, and about 145 s for
signoff/vm.toml with its DRC, LVS, vmcodes at three corners and the layout fault, after about 100 s of build
and unit tests.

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
extraction with the wiring's resistance and capacitance (`parasitics = "rc"`), and `layout/reduce.py` makes the
view that the benches of signoff/phovec.toml simulate. Like fingers whose drains and sources lie within 2 ohm
of each other on the wiring, and whose gates lie within 100 ohm, have their pieces joined, wiring nodes within
0.05 ohm of each other (RF nets and vss) or 100 ohm (gate and supply nets) are joined, and fingers that then share
every node become one device with the summed junction areas. Every capacitor is kept: 294 fingers become 62
devices and 1617 wiring resistors 533. The viewcheck bench holds this view to Magic's full RC netlist at tt, and
signoff/vm.toml simulates the full netlist itself. `layout/resistance.py` prints the wiring resistance from each
RF pin to the units of each bit, straight and crossed, `layout/wirecap.py` the wiring capacitance of each RF node,
and `make currents` the RMS current of each vm pin, switch array and termination at +10 dBm, which set the
widths of the RF wiring (design notes).

## Files

| Folder | Holds |
|---|---|
| xschem/ | qhyb, vm and wcomb schematics and symbols |
| layout/ | the Magic Tcl script of the vm, the step that adds the resistor layers, the reduction of the RC extraction, the pin-to-unit resistance and wiring capacitance scripts, the shared netlist reader and the plot script |
| spice/ | phovec_core.spice and phovec.spice |
| rtl/ | decoder.sv, the code table and its five-corner record, its search script, the synthesis script and the SPICE writer |
| model/ | the Verilog-A vm |
| tb/ | the decoder testbench, the reset test and the script that runs both |
| flow/ | the stock-flow configuration of the decoder, its constraints, its script and its timing script |
| benches/ | ngspice decks and their Python measurements, the model, view and wiring benches, the current and termination decks, the refit of the hybrid and combiner, the crossings script and the IM3 study |
| signoff/ | phovec.toml and vm.toml, the locked phovec.limits.toml and vm.limits.toml, and the pending list |
| tests/ | tests of the measurement and build code, and the planted faults in tests/faults |
| doc/ | datasheet, design review, design notes, the model's sweep record and plots |
