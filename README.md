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

RESULTS_TABLE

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
BENCH_TABLE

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
