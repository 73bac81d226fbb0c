# phovec: 6-bit passive vector-modulator phase shifter, 28 GHz, IHP SG13G2

phovec is a phase shifter IP for the beamforming element of a 28 GHz TDD phased array on IHP SG13G2. It gives 64
states in 5.625 degree steps between two 100 ohm differential ports, draws no bias current in the RF path, and is
reciprocal, so one cell serves transmit and receive. A differential quadrature hybrid splits the signal into I and
Q, two X-type switch vector modulators weight each with a signed 6-bit code, and a differential Wilkinson combiner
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

Every figure below comes from one run, `signoff run signoff/phovec.toml` on the sources of commit 64c7704
(2026-12-20), on the schematic: the leaf cells are xschem netlists with estimated wire loads, and no layout is
drawn yet. The worst corner is given, with the range over the five corners where the row has them. No trim is
applied anywhere.

| Row | Limit | Result | Worst at | Range | Status |
|---|---|---|---|---|---|
| RMS phase error, 64 states, 28 GHz | at most 4 deg | 1.72 deg | ss_hot | 0.35 to 1.72 | met |
| RMS gain error, 64 states, 28 GHz | at most 1.5 dB | 0.22 dB | ss_hot | 0.07 to 0.22 | met |
| Mean insertion gain, 28 GHz | at least -26 dB | -17.6 dB | ss_hot | -17.6 to -15.3 | met |
| S11, worst state, 26 to 32 GHz | at most -8 dB | -15.0 dB | ss_cold | -17.0 to -15.0 | met |
| S22, worst state, 26 to 32 GHz | at most -8 dB | -12.4 dB | ss_hot | -17.4 to -12.4 | met |
| Input P1dB, worst state, 28 GHz | at least +5 dBm | +8.4 dBm | ss_hot | 8.4 to 14.6 | met |
| IM3 slope against amplitude, share of the model's | 0.9 to 1.1 | 0.93 | ss_cold | 0.93 to 0.98 | met |
| IM3 slope against overdrive, share of the model's | 0.8 to 1.2 | 0.50 | ss_cold | 0.50 to 0.82 | missed, pending |
| Mismatch RMS phase error, 8 states, 16 samples at tt | at most 4 deg | 0.35 deg | sample 15 | 0.19 to 0.35 | met |
| Mismatch RMS gain error, 8 states, 16 samples at tt | at most 1.5 dB | 0.08 dB | sample 6 | 0.07 to 0.08 | met |
| Function at tt, worst phase error of 8 words through the decoder | at most 4 deg | 0.36 deg | tt | | met |
| Function at every corner | at most 4 deg | 2.83 deg | ss_hot | 0.36 to 2.83 | met |
| Static supply current, drivers and decoder, tt | at most 1000 nA | 56 nA | tt | | met |
| Enables differing from the table, all 64 words at tt (own row) | 0 | 0 | tt | | met |
| Model against transistors, RMS phase difference | at most 1 deg | | | | not built, pending |
| Decoder testbench and reset test | 0 failures, 64 words, 0 unknown bits | | | | not built, pending |
| Decoder flow: violations, setup and hold slack | 0, at least 0 ns | | | | not built, pending |
| Stretch: RMS phase error across 26 to 32 GHz | at most 2.6 deg | 2.56 deg | ss_hot | 1.82 to 2.56 | met |
| Stretch: input P1dB | at least +10 dBm | +8.4 dBm | ss_hot | 8.4 to 14.6 | missed at ss_cold and ss_hot |

The Ron-modulation estimate of input P1dB, from a two-tone run of 0 dBm a tone in the same bench, is +10.2 dBm
at tt against +11.75 dBm from the power ramp, and +7.5 dBm against +8.4 dBm at ss_hot. The run ended `SIGNOFF
OPEN`: every failing item is on `signoff/pending`. Two faults are planted as patches: the crossed pair of vm
bit 5 wired straight, which fails function_typical, and the decoder's phase halves swapped in the assembly,
which fails wiring_all_words. Both were caught in `signoff run signoff/phovec.toml --only faults` on the sources
of commit 61f665d.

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

You need the tools of this machine's image on PATH: ngspice 45, xschem, Yosys with read_slang, Icarus Verilog, the
IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), and `signoff`, the project's sign-off tool, which judges every
row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failure is on the pending list, `signoff/pending`. Python packages (numpy, scipy, scikit-rf, matplotlib,
pytest) are installed into `build/venv` by the Makefile.

Two commands do all the set-up on a fresh machine:

```
make characterise   # the 64 states at tt: plots and a Touchstone file per state in build/characterise
make test           # tests of the measurement code, then signoff run on every configuration
```

`make code-table` searches the code table again from simulations of the core (the `codesearch` bench) and installs
it in `rtl/code_table.mem`. Run it whenever the core changes.

## How it is verified

Every bench is a plain ngspice deck in `benches/` with its measurement in Python. `signoff run
signoff/phovec.toml` runs each at the corners of its rows and holds every figure to the specification.

| Bench | Drives | Figures | Longest run |
|---|---|---|---|
| sparam | phovec_core, 64 states, S-parameters 26 to 32 GHz, four 50 ohm ports, mixed-mode in scikit-rf | phase_rms_deg gain_rms_db il_mean_db s11_max_db s22_max_db phase_rms_band_deg | 16 s |
| p1db | phovec_core at 28 GHz, available power ramped from -10 to +25 dBm in states 0, 16 and 8, then two tones | ip1db_dbm and the Ron-model estimate | 131 s |
| im3 | one vm at code +63, two tones at 27.5 and 28.5 GHz, three amplitudes and three gate drives | amplitude_slope_ratio overdrive_slope_ratio | 24 s |
| mismatch | phovec_core, states 0, 8 to 56, 28 GHz, one mismatch sample a run | phase_rms_deg gain_rms_db | 2 s |
| tran | phovec with the transistor decoder, words 0, 11, 22, 29, 39, 44, 49 and 58, carrier on in each window | phase_error_max_deg, only when every enable equals the table | 294 s |
| idle | phovec after reset and one load, clock stopped | idd_na | 46 s |
| wiring | phovec with the transistor decoder, all 64 words, carrier off | enable_mismatches words_loaded | 295 s |

Each time is the wall time of the slowest run of that bench, one ngspice thread, in the run of commit 64c7704
on 8 cores. That run took 700 s of wall time: 427 s for the rows (about 48 CPU minutes) and 270 s for its one
planted fault, which runs tran at tt again. `.ci/run` on a clean clone of commit 33d0f61, with both faults,
gave the same figures and took 939 s: 502 s for the rows and 376 s for the faults.

The AC benches set the enables from the code table through 1 kohm sources. The tran and wiring benches clock
the words through the transistor-level decoder, which Yosys maps to sg13g2 cells (`rtl/synth.ys`) and
`rtl/write_spice.py` writes as SPICE. The wiring bench loads all 64 words and compares every enable at the core's
pins with the code table, because a swapped phase or enable wire in the assembly can hide from any eight words.

## Files

| Folder | Holds |
|---|---|
| xschem/ | qhyb, vm and wcomb schematics and symbols |
| spice/ | phovec_core.spice and phovec.spice |
| rtl/ | decoder.sv, the code table, its search script, the synthesis script and the SPICE writer |
| benches/ | ngspice decks and their Python measurements |
| signoff/ | phovec.toml, the locked phovec.limits.toml and the pending list |
| tests/ | tests of the measurement code, and the planted faults in tests/faults |
| doc/ | design review, design notes and plots |
