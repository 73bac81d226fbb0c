# phovec: 6-bit passive vector-modulator phase shifter, 28 GHz, IHP SG13G2

phovec is a phase shifter IP for the beamforming element of a 28 GHz TDD phased array on IHP SG13G2. It gives 64
states in 5.625 degree steps between two 100 ohm differential ports, draws no bias current in the RF path, and is
reciprocal, so one cell serves transmit and receive. Port A takes 0.4 to 1.3 dB more power before it compresses (the
p1db bench, under Results), so it should face the direction of higher power. A differential quadrature hybrid splits
the signal into I and Q, two X-type switch vector modulators (vm) weight each with a signed code, and a differential
Wilkinson combiner sums them. Each vm and its 140 ohm terminations form a matched pad at 50 ohm a side, and short L
sections join it to the hybrid and the combiner. A registered decoder turns the 6-bit phase word into the 24
active-low enables of the two modulators, with each vm's straight and crossed magnitudes coded apart, so that every
state holds the vm's port impedance at its full-scale value.

```
            +--------+  i  +--------+  +---------+  +--------+  +-----------+
 rf_a  ==== | qhyb   |=====| imatch |==| vm (I)  |==| omatch |==|           |
 100 ohm    | 90 deg |     +--------+  +---------+  +--------+  |  wcomb    | ==== rf_b
 diff       | hybrid |  q  +--------+  +---------+  +--------+  |           |      100 ohm diff
            |  iso=R |=====| imatch |==| vm (Q)  |==| omatch |==|           |
            +--------+     +--------+  +---------+  +--------+  +-----------+
                                            ^  24 active-low enables: straight and crossed apart
              phase[5:0] --> decoder (registered, clk, load, rst_n)
```

## Results

Every figure below comes from one run, `.ci/run` on a clean clone of commit a38e17d (2026-12-22), which runs
`signoff run` on signoff/phovec.toml and signoff/vm.toml, unless another run is named. The commits after it
change documents and plots only. The I-path vm is drawn, and a reduced view of Magic's RC extraction, with the
resistance and capacitance of its wiring, serves both paths of every bench, so every analog row below is judged
on the drawn vm with its wiring. The view rows hold that view
to Magic's full RC netlist. The hybrid, the matching sections and the combiner are lumped models with Q = 15 and
stay schematics by design, and the decoder is its synthesised cell netlist. signoff's table marks such rows "met
on the schematic" for that reason. The worst corner is given, with the range over the five corners where the row
has them. No trim is applied anywhere.

| Row | Limit | Result | Worst at | Range | View | Status |
|---|---|---|---|---|---|---|
| RMS phase error, 64 states, 28 GHz | at most 4 deg | 0.47 deg | ss_cold | 0.38 to 0.47 | RC view of the vm | met |
| RMS gain error, 64 states, 28 GHz | at most 1.5 dB | 0.13 dB | ff_cold | 0.11 to 0.13 | RC view of the vm | met |
| Mean insertion gain, 28 GHz | at least -26 dB | -14.95 dB | ss_hot | -14.95 to -13.36 | RC view of the vm | met |
| S11, worst state, 26 to 32 GHz | at most -8 dB | -19.0 dB | ss_hot | -22.0 to -19.0 | RC view of the vm | met |
| S22, worst state, 26 to 32 GHz | at most -8 dB | -13.0 dB | ss_hot | -17.5 to -13.0 | RC view of the vm | met |
| Input P1dB, from either port, 28 GHz, state 52 (see below) | at least +5 dBm | +8.6 dBm | ss_hot | 8.6 to 14.1 | RC view of the vm | met |
| IM3 slope against amplitude, share of the model's, one vm at code +63, two tones of -15, -11 and -7 dBm each | 0.9 to 1.1 | 0.94 | ss_hot | 0.94 to 0.98 | RC view of the vm | met |
| IM3 slope against overdrive, share of the model's | 0.8 to 1.2 | 0.41 | ss_cold | 0.41 to 0.76 | RC view of the vm | missed, recorded as out of reach |
| Mismatch RMS phase error, 8 states, 16 samples at tt | at most 4 deg | 0.59 deg | sample 2 | 0.38 to 0.59 | RC view of the vm | met |
| Mismatch RMS gain error, 8 states, 16 samples at tt | at most 1.5 dB | 0.10 dB | sample 4 | 0.08 to 0.10 | RC view of the vm | met |
| Function at tt, worst phase error of 8 words through the decoder | at most 4 deg | 0.86 deg | tt | | RC view of the vm | met |
| Function at every corner | at most 4 deg | 0.98 deg | ff_cold | 0.42 to 0.98 | RC view of the vm | met |
| Static supply current, drivers and decoder, tt | at most 1000 nA | 77 nA | tt | | RC view of the vm | met |
| Model against transistors, RMS phase difference, 64 states, 28 GHz | at most 1 deg | 0.14 deg | ff_cold | 0.12 to 0.14 | model against the RC view | met |
| Decoder testbench failures, RTL and netlist | 0 | 0 | | | RTL and cell netlist | met |
| Decoder words checked | at least 64 | 64 | | | RTL and cell netlist | met |
| Decoder output bits unknown after reset | 0 | 0 | | | RTL and cell netlist | met |
| Decoder flow: routing violations | 0 | 0 | | | routed decoder | met |
| Decoder flow: worst setup slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.50 ns | slow | | routed decoder | met |
| Decoder flow: worst hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.13 ns | fast | | routed decoder | met |
| Mode conversion, worst common-mode output against differential (own row) | at most -25 dB | -38.2 dB | ss_hot | -44.3 to -38.2 | RC view of the vm | met |
| Driver outputs differing from the table, all 64 words at tt (own row) | 0 | 0 | tt | | RC view of the vm | met |
| View against Magic's full RC netlist, RMS phase difference, 64 states, tt (own row) | at most 0.1 deg | 0.018 deg | tt | | both | met |
| View against Magic's full RC netlist, largest gain difference, tt (own row) | at most 0.05 dB | 0.019 dB | tt | | both | met |
| View against Magic's full RC netlist, worst S11 and S22, tt (own rows) | at most 0.5 dB | 0.003 and 0.022 dB | tt | | both | met |
| Wiring resistance, largest difference between the pins of a pair (own row) | at most 0.5 ohm | 0.034 ohm | | | Magic's full RC netlist | met |
| Wiring resistance, largest share of a bit's on-resistance (own row) | at most 5% | 3.54% | | | Magic's full RC netlist | met |
| vm function: codes -63 to +63 out of order (signoff/vm.toml) | 0 | 0 | | tt, ss_cold, ff_hot | Magic's full RC netlist | met |
| vm DRC and LVS (signoff/vm.toml) | 0 errors, match | 0, match | | | layout | met |
| Stretch: RMS phase error across 26 to 32 GHz | at most 2.6 deg | 1.60 deg | tt | 1.22 to 1.60 | RC view of the vm | met |
| Stretch: input P1dB, from either port | at least +10 dBm | +8.6 dBm | ss_hot | 8.6 to 14.1 | RC view of the vm | missed at ss_cold (8.9) and ss_hot |
| Stretch of the project's own: mean insertion gain | at least -15.5 dB | -14.95 dB | ss_hot | -14.95 to -13.36 | RC view of the vm | met |
| Stretch of the project's own: S11 and S22, worst state, band | at most -10 dB | -19.0 and -13.0 dB | ss_hot | | RC view of the vm | met |

The matched core was aimed past the limits at a mean gain of -15.5 dB at the worst corner, an input P1dB of +10
dBm from either port at every corner and never below the earlier +6.6 dBm at ss_hot, an RMS phase error across
the band of 2.6 deg at every corner, and S11 and S22 of -10 dB. It reached -14.95 dB, 1.60 deg, -19.0 dB and -13.0
dB, so the gain, band and match aims are met. The P1dB aim is met at tt (+12.0 dBm), ff_cold (+14.1 dBm) and ff_hot
(+12.9 dBm) and missed at ss_cold (+8.9 dBm) and ss_hot (+8.6 dBm), which is still 2.0 dB above the earlier
+6.6 dBm. The earlier core gave -17.9 dB, 2.80 deg, -14.7 dB and -10.7 dB at its worst corners (the CI run of
commit 145479e). Among the pad trials (design notes, "Pad trials"), a switch row of twice the width at a node
level of 25 ohm reached the P1dB aim at ss_hot, at the cost of drawing the switch row, its buses and its straps
again.

The p1db bench drives each port from a 50 ohm a side source, with 50 ohm a side at the other, and ramps one state:
state 52, which compressed most of the 64 states from either port at +10 dBm at ss_hot (`make p1db-scan` on the
sources of commit af27b50, `doc/p1db_scan.txt`). That scan ranks the states at one power and one corner, and states
51 and 55 compressed within 0.03 dB of state 52 there, so at some corners another state reaches its 1 dB point a
little before state 52; the row gives state 52's figure. From port B state 52 compresses first at every corner; from
port A it takes 0.4 to 1.3 dB more power, +9.5 dBm (ss_hot) to +14.6 dBm (ff_cold). The Ron-modulation estimate,
from a two-tone run of 0 dBm a tone in the same bench, is printed beside it (+13.2 dBm at tt). Drive either port
with no more than +5 dBm, the specification's P1dB level. Above it, at 1.32 V, the gate of an on switch can swing
more than the kit's 1.6 V rating from its channel.

The IM3 slope against amplitude is judged on one vm at code +63 between 100 ohm differential ports, with two
tones at 27.5 and 28.5 GHz of -15, -11 and -7 dBm each. At higher tones, and on the core in states where a
modulator has both halves on, IM3 departs from the model's slope. The IM3 slope against overdrive takes the
overdrive from the extrapolated threshold of a Ron sweep of one switch finger at the same corner (0.558 V at tt,
0.673 V at ss_cold). The row is out of reach in situ: the model's own square-law switch,
placed between the impedances around the vm, reads only 0.61 to 0.71, and signoff reports the row as unmet and
recorded as out of reach, with the three attempts in `doc/records/`. It stays on `signoff/pending` with its best
figure, 0.76 at ff_cold.

`signoff run signoff/phovec.toml` ended `SIGNOFF OPEN`: the one failing item, im3_slope_overdrive, is on
`signoff/pending`. `signoff run signoff/vm.toml` ended `SIGNOFF PASS`, with the vm extracted with its resistance.
Seven faults are planted as patches, and the run caught each:

| Fault | Patch touches | Caught by |
|---|---|---|
| the crossed pair of vm bit 5 wired and drawn straight | xschem/vm.sch and layout/vm.tcl | phase_rms (75.0 to 77.4 deg) |
| the gate nets of vm bits 2 and 3 shorted after their gate resistors | xschem/vm.sch and layout/vm.tcl | model_phase (3.16 to 8.24 deg) |
| the decoder's phase halves swapped in the assembly | spice/phovec.spice | wiring_all_words (706) |
| two enables exchanged between the core's pins and the I vm | spice/phovec_core.spice | wiring_all_words (52) |
| one quadrant of the code table with its I and Q codes exchanged | rtl/code_table.mem | decoder_failures (150) |
| the in_p feed's Via3 and Via4 arrays drawn as one cut each | layout/vm.tcl | pair_resistance (17.4 ohm) |
| one unit of bit 4 left out of the drawn row | layout/vm.tcl | lvs of signoff/vm.toml |

The crossings of supply, temperature, process and passives (`make crossings`, outside CI, on the sources of
commit af27b50) are in the design notes. The code table's five-corner record, with the port impedance of each
state's I and Q pair, is `rtl/code_table_corners.txt`, and the model's record of every state across the band at
the five corners is `doc/model_sweep.txt`.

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

`make code-table` chooses the code table again over the five corners from simulations of the core and installs it
in `rtl/code_table.mem` with its record. It first takes, for each net code, the straight and crossed pair whose
port impedance lies closest to full scale's (the `vmpairs` bench), then sweeps each path through those pairs in
the core (`codesweep`), picks the table and verifies it twice (`codeverify`). Run it whenever the core changes,
and then `python3 tests/faults/table_fault.py`, which plants the table fault again on the new table. Longer runs
that no CI row needs are make targets too: `make refit` (the hybrid, the combiner and the matching sections fitted
over the band to the vm's full-scale ports in the core, printed for typing into their schematics; run it again
until the values settle), `make p1db-scan` (every state at +10 dBm from both ports at ss_hot, which chooses the
p1db bench's states and writes `doc/p1db_scan.txt`, about 25 minutes on four cores), `make model-sweep` (every
state from 26 to 32 GHz and the compression of every state at the five corners, with the Verilog-A model, about
6 minutes), `make flow` (the decoder through the stock flow into build/flow, about 4 minutes), `make crossings`
(the shortest benches at the crossings of the corners, about 10 minutes), `make im3-study` (the IM3 mechanisms,
about 40 minutes), `make vm-nodes` and `make vm-ports` (the vm's node capacitance and the impedances around it,
which set the vmcodes bench), `make currents` (the RMS currents of the RF wiring at +10 dBm, at tt and the hot
corners, about 2 minutes), `make layout-plot` and `make plots`.

## How it is verified

Every bench is a plain ngspice deck in `benches/` with its measurement in Python, or a command of the project
that runs its own simulations. `signoff run signoff/phovec.toml` runs each at the corners of its rows and holds
every figure to the specification.

| Bench | Drives | Figures | Longest run |
|---|---|---|---|
| sparam | phovec_core, 64 states, S-parameters 26 to 32 GHz, four 50 ohm ports, mixed-mode in scikit-rf | phase_rms_deg gain_rms_db il_mean_db s11_max_db s22_max_db phase_rms_band_deg reciprocity_error_max mode_conversion_db | 30 s |
| p1db | `benches/p1db.py`: phovec_core at 28 GHz, available power ramped from -10 to +18 dBm at 0.35 dB a carrier period in state 52 from port A, then two tones, then state 52 from port B, one ngspice run after the other | ip1db_dbm, the worst of each port and the Ron-model estimate | 375 s |
| im3 | one vm at code +63 between 100 ohm differential ports, two tones at 27.5 and 28.5 GHz of -15, -11 and -7 dBm each at full gate drive, then -11 dBm each at 0.8 and 0.9 of it, and a Ron sweep of one switch finger | amplitude_slope_ratio overdrive_slope_ratio and both thresholds | 46 s |
| mismatch | phovec_core, states 0, 8 to 56, 28 GHz, one mismatch sample a run | phase_rms_deg gain_rms_db | 3 s |
| tran | phovec with the transistor decoder, words 0, 11, 22, 29, 39, 44, 49 and 58, 3.6 ns apart, carrier on in each window | phase_error_max_deg, only when every enable equals the table and every I vm gate has settled; gate_settle_ns | 708 s |
| idle | phovec after reset and one load, clock stopped | idd_na | 70 s |
| wiring | `benches/wiring.py`: phovec with the transistor decoder, words in four quarters of 16 as four ngspice runs side by side, carrier off | enable_mismatches words_loaded | 251 s |
| model | `benches/model.py compare`: the vm view alone in 13 states to fit each pair of the Verilog-A vm, then the core with the model and with the view, 64 states at 28 GHz | phase_diff_rms_deg and its mean and worst | 79 s |
| viewcheck | `benches/viewcheck.py`: the core with the vm view and with Magic's full RC netlist, 64 states, 26 to 32 GHz, at tt | phase_diff_rms_deg gain_diff_max_db s11_diff_db s22_diff_db | 198 s |
| decoder | `tb/run.py`: the self-checking testbench and the reset test in Icarus, on the RTL and on the cell netlist | failures words_checked reset_unknown_bits | 2 s |
| resistance | `layout/resistance.py` on Magic's full RC netlist of the vm, no corners | pair_difference_max_ohm share_max_percent | under 1 s |
| flow | `flow/run.py`: the decoder through the stock OpenROAD flow, then OpenSTA at the slow and the fast Liberty corner | route_violations setup_slack_ns hold_slack_ns | 447 s |
| vmcodes | Magic's full RC netlist of the vm between the impedances it sees in the core, codes -63 to +63 at 28 GHz (signoff/vm.toml) | order_errors | 92 s |

Each time is the wall time of the slowest run of that bench, one ngspice thread a run, in the `.ci/run` of commit
a38e17d on 8 cores with the whole run in parallel, read from the times of the files in the run's folder. That CI
run took 1547 s of wall time and 142 CPU minutes: 1071 s for the rows of signoff/phovec.toml, 279 s for its six
planted faults, and about 100 s for signoff/vm.toml with its DRC, LVS, vmcodes at three corners and the layout
fault, after about 100 s of build and unit tests.

The AC benches set the enables from the code table through 1 kohm sources. The tran and wiring benches clock
the words through the transistor-level decoder, which Yosys maps to sg13g2 cells (`rtl/synth.ys`) and
`rtl/write_spice.py` writes as SPICE. The wiring bench loads all 64 words and compares the output of every gate
driver inside both vms with the code table, because a swapped phase or enable wire anywhere between the decoder
and the drivers can hide from any eight words.

The Verilog-A vm (`model/vm.va`) is compiled by OpenVAF into `build/model/vm.osdi`. The model bench fits its
parameters at each corner from simulations of the extracted vm, so the model follows the layout. The decoder
testbench checks every word against the table and against rules on the net codes (straight less crossed) that do
not come from the table: the signs of the I and Q net codes follow the quadrant of the word's phase, the larger of
the two follows the larger of |cos| and |sin|, and both move monotonically within each quadrant. The code search
obeys the same rules, and takes each net code on the pair whose port impedance lies closest to full scale's, so
that the hybrid and the combiner see the same load in every state.

The vm layout (`layout/vm.tcl`) is drawn by Magic in batch with the kit's device generators, and
`layout/layers.py` adds the resistor marker layers that Magic leaves out. `signoff extract` gives Magic's
extraction with the wiring's resistance and capacitance (`parasitics = "rc"`), and `layout/reduce.py` makes the
view that the benches of signoff/phovec.toml simulate. Like fingers whose drains and sources lie within 2 ohm
of each other on the wiring, and whose gates lie within 100 ohm, have their pieces joined, wiring nodes within
0.05 ohm of each other (RF nets and vss) or 100 ohm (gate and supply nets) are joined, and fingers that then share
every node become one device with the summed junction areas. Every capacitor is kept: 294 fingers become 62
devices and 1615 wiring resistors 521. The viewcheck bench holds this view to Magic's full RC netlist at tt, and
signoff/vm.toml simulates the full netlist itself. `layout/resistance.py` prints the wiring resistance from each
RF pin to the units of each bit, straight and crossed, and the resistance bench holds the two pins of each pair
within 0.5 ohm of each other and the wiring within 5% of a bit's on-resistance, `layout/wirecap.py` gives the
wiring capacitance of each RF node,
and `make currents` the RMS current of each vm pin, switch array and termination at +10 dBm, which set the
widths of the RF wiring (design notes).

## Files

| Folder | Holds |
|---|---|
| xschem/ | qhyb, imatch, vm, omatch and wcomb schematics and symbols |
| layout/ | the Magic Tcl script of the vm, the step that adds the resistor layers, the reduction of the RC extraction, the pin-to-unit resistance and wiring capacitance scripts, the shared netlist reader and the plot script |
| spice/ | phovec_core.spice and phovec.spice |
| rtl/ | decoder.sv, the code table and its five-corner record, its search script, the synthesis script and the SPICE writer |
| model/ | the Verilog-A vm |
| tb/ | the decoder testbench, the reset test and the script that runs both |
| flow/ | the stock-flow configuration of the decoder, its constraints, its script and its timing script |
| benches/ | ngspice decks and their Python measurements, the model, view, wiring and p1db command benches, the vm pair and compression scans, the current and termination decks, the refit of the hybrid, combiner and sections, the crossings script and the IM3 study |
| signoff/ | phovec.toml and vm.toml, the locked phovec.limits.toml and vm.limits.toml, and the pending list |
| tests/ | tests of the measurement and build code, and the planted faults in tests/faults |
| doc/ | datasheet, design review, design notes, the records of the IM3 overdrive attempts, the model's sweep record, the compression scan record and plots |
