phovec datasheet
================

phovec shifts the phase of a 28 GHz signal in 64 states of 5.625 degrees between two 100 ohm differential ports,
on IHP SG13G2. It is meant for the beamforming element of a TDD phased array. The network is passive and
reciprocal, so one cell serves transmit and receive and either port can be the input. Port A takes about
2.5 dB more power before it compresses, so connect the direction of higher power, normally transmit, to port A.

Design
------

A differential quadrature hybrid splits the signal into I and Q. Each path passes through an X-type vector
modulator (vm), a set of crossed sg13_lv nMOS switch quads weighted 1:2:4:8:16:32, which weights the path with a
signed 6-bit code. The straight pairs of a bit pass the signal and the crossed pairs invert it. A differential
Wilkinson combiner sums the two paths. The hybrid and the combiner are lumped, with a Q of 15, and absorb the
vm's node capacitance into their end capacitors. Each switch gate is driven by a CMOS inverter through its own
rhigh resistor, so that the gate follows the channel and the switch stays linear. The switch bodies sit on the
substrate.

A registered decoder maps the 6-bit phase word to the 24 active-low enables of the two modulators through a fixed
code table. The table was chosen over the five corners from simulations of the core with the drawn vm, so that
the worst corner's phase and gain errors are least. State 0 is the full-scale I state, and state k lies k times
5.625 degrees round the constellation, with both codes monotonic within each quadrant.

phovec has no feedback amplifier and no self-biased block, so no stability or start-up row applies. Its only
DC current is the leakage of the drivers and the decoder.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - rf_a_p, rf_a_n
     - RF
     - Differential port A, 100 ohm, at 0 V DC
   * - rf_b_p, rf_b_n
     - RF
     - Differential port B, 100 ohm, at 0 V DC
   * - clk
     - input
     - Rising edge loads ``phase`` when ``load`` is high
   * - load
     - input
     - Load enable
   * - rst_n
     - input
     - Asynchronous reset, active low, loads word 0
   * - phase[5:0]
     - input
     - Phase word, state k shifts by k times 5.625 degrees against state 0
   * - vdd, vss
     - supply
     - 1.2 V (1.08 to 1.32 V) and ground

The core alone (``spice/phovec_core.spice``) has the RF ports, the 24 enables (``i_straight_n_5`` to
``q_cross_n_0``), vdd and vss, for a system that brings its own decoder.

Operation
---------

Hold ``rst_n`` low at power-up, which loads word 0. Change ``phase`` and ``load`` after a rising edge of ``clk``.
The word is loaded on the next rising edge with ``load`` high, and the phase settles after it. While ``load`` is
low the enables hold, and the clock may stop, because the decoder and drivers draw only leakage when idle.

.. list-table:: Timing, with the extracted vm and the transistor-level decoder
   :header-rows: 1
   :widths: 52 12 12 12 12 12

   * - Quantity
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Clock edge to every I-vm gate within 1% of its final level (ns)
     - 2.20
     - 3.16
     - 2.59
     - 1.84
     - 1.50

The settling times are gate_settle_ns of the tran bench in the CI run of commit 145479e. The transient benches
load a word every 4.0 ns and measure the phase 3.6 ns after each edge. The decoder is timed in the stock
OpenROAD flow for a 3.4 ns clock, with ``phase`` and ``load`` changing 0.1 to 0.2 ns after an edge, so a word
every 4.0 ns leaves it more slack than the flow reports.
On the unplaced synthesised netlist the decoder needs 1.38 ns from ``phase`` to the clock edge at the slow Liberty
corner (1.17 ns of path and 0.21 ns of setup, OpenSTA, design notes). In the routed decoder the path from
``phase`` to a register is about 2.0 ns at the slow corner, because the flow's pins sit round a 140 um die
(``make flow`` on the sources of commit 02e2523), and the worst setup slack of the flow bench is 0.50 ns (CI run
of commit 145479e). Change ``phase`` and ``load`` between 0.1 and 0.2 ns after a rising edge, as the flow's
constraints assume. During a word change the old and new enables overlap for part of the settling time, so the phase passes
through other states before it settles. Do not transmit or receive in that time.

Results
-------

Every figure comes from ``.ci/run`` on a clean clone of commit 145479e, which runs ``signoff run`` on
signoff/phovec.toml and signoff/vm.toml, unless another run is named. "Extracted" means the core with the drawn
vm in both paths, as a reduced view of Magic's extraction with the resistance and capacitance of its wiring, and
the lumped hybrid and combiner. "Model" means the Verilog-A vm in both paths.
No trim is applied. The limits are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 44 16 14 12 14

   * - Figure
     - Limit
     - Worst
     - Corner
     - From
   * - RMS phase error, 64 states, 28 GHz
     - at most 4 deg
     - 1.60 deg
     - ss_hot
     - extracted
   * - RMS gain error, 64 states, 28 GHz
     - at most 1.5 dB
     - 0.19 dB
     - ff_cold
     - extracted
   * - Mean insertion gain, 28 GHz
     - at least -26 dB
     - -17.9 dB
     - ss_hot
     - extracted
   * - Input reflection, worst state, 26 to 32 GHz
     - at most -8 dB
     - -14.7 dB
     - ss_cold
     - extracted
   * - Output reflection, worst state, 26 to 32 GHz
     - at most -8 dB
     - -10.7 dB
     - ss_hot
     - extracted
   * - Input P1dB, worst state, from either port, 28 GHz
     - at least +5 dBm
     - +6.6 dBm (port B)
     - ss_hot
     - extracted
   * - IM3 slope against amplitude, share of the Ron-modulation model's
     - 0.9 to 1.1
     - 0.92
     - ss_cold
     - extracted vm
   * - IM3 slope against overdrive, share of the Ron-modulation model's
     - 0.8 to 1.2
     - 0.34 (missed)
     - ss_cold
     - extracted vm
   * - Mismatch RMS phase error, 8 states, 16 samples
     - at most 4 deg
     - 0.60 deg
     - tt
     - extracted
   * - Mismatch RMS gain error, 8 states, 16 samples
     - at most 1.5 dB
     - 0.08 dB
     - tt
     - extracted
   * - Worst phase error of 8 words loaded through the decoder
     - at most 4 deg
     - 2.80 deg
     - ss_hot
     - extracted
   * - Static supply current
     - at most 1000 nA
     - 66 nA
     - tt
     - extracted
   * - Model against transistors, RMS phase difference, 64 states, 28 GHz
     - at most 1 deg
     - 0.18 deg
     - ff_cold
     - model and extracted
   * - Decoder testbench failures, words checked, unknown bits after reset
     - 0, 64, 0
     - 0, 64, 0
     -
     - RTL and cell netlist
   * - Decoder routing violations, setup and hold slack at 5% derate
     - 0, 0 ns, 0 ns
     - 0, 0.50 ns, 0.14 ns
     - slow, fast
     - routed decoder
   * - Stretch: RMS phase error across 26 to 32 GHz
     - at most 2.6 deg
     - 2.80 deg (missed)
     - ss_hot
     - extracted
   * - Stretch: input P1dB, from either port
     - at least +10 dBm
     - +6.6 dBm (missed)
     - ss_hot
     - extracted

The p1db bench ramps each state from port A and then from port B. Port B is worst at every corner, at +6.6
dBm (ss_hot) to +12.7 dBm (ff_cold), and port A gives +9.0 dBm (ss_hot) to +15.1 dBm (ff_cold). The stretch
limit is missed at tt, ss_cold and ss_hot. The network is reciprocal: abs(Sdd21 - Sdd12) stays below 3.4e-5 of
abs(Sdd21) over the 64 states and the band at every corner. The common-mode output of a differential input is
33.0 dB (ss_hot) to 36.6 dB (ff_cold) below the differential output, in either direction.

The IM3 slope against overdrive stays unmet after three recorded attempts (design notes): the model's own
square-law switch, placed between the impedances around the vm, reads only 0.61 to 0.71 of the model's slope, so
the row cannot be met in the circuit. The README gives the range of every figure over the corners.

Phase and gain of the 64 states
-------------------------------

The curves below are drawn by ``benches/characterise.py`` (``make plots``) from the tt runs of the sparam,
tran and p1db benches in the CI run of commit 145479e, and the layout by ``layout/plot.py`` (``make layout-plot``)
from the drawn GDS. Draw them again after a change that moves a figure.

.. image:: plots/states.png

The left plot gives the phase of each state against state 0 from 26 to 32 GHz, and the right plot its
differential gain, at tt on the extracted core. The table was chosen at 28 GHz, so the states are closest there.

.. image:: plots/polar.png

The 64 states at 28 GHz, tt, against state 0, with the radius in dB. The multiples of 8 are labelled.

.. image:: plots/errors.png

The phase error is taken against k times 5.625 degrees after the mean offset is removed, and the gain error
against the mean gain. The right plot gives the RMS phase error over the 64 states at each frequency, at tt. It
rises toward the band edges.

Port match
----------

.. image:: plots/match.png

Each curve is the worst of the 64 states at each frequency, at tt. Both are worst in single-path states, where
one modulator is at full scale and the other off: state 16 at the input, and states 0 and 48 at the output.

Compression
-----------

.. image:: plots/compression.png

Gain against available input power at 28 GHz, tt, in the full-scale I state (0), the full-scale Q state (16) and
a diagonal state (8), from the p1db bench's power ramp into port A (solid) and into port B (dashed). The
diagonal state compresses first at every corner. From port A its input P1dB is +12.4 dBm at tt and +9.0 dBm at
ss_hot, and from port B +9.9 dBm and +6.6 dBm. Port B compresses 2.3 to 2.7 dB earlier, because the vm's
output nodes carry 100 ohm terminations against 50 ohm at its inputs and swing more for the same power.

Word changes
------------

.. image:: plots/word_change.png

The gates of the I modulator through the eight words of the tran bench, at tt. Each gate settles through its own
rhigh resistor and its drawn gate line. The grey bands are the measurement windows, 3.6 ns after each edge.

Layout
------

.. image:: plots/vm_layout.png

The I-path modulator as drawn, 84.5 by 45.5 um (vm.area_um2 = 3845.7 um2 in the CI run of commit 145479e). The
63 unit X-quads and their dummies form one row in the middle, with bit 1 at the centre and bits 2 to 5 nested
outward in common centroid, and bit 0's p and n halves at the two ends. The n half is the p half turned 180
degrees about the centre. Every unit climbs to the buses of its row, which are fed at the row's centre, and
TopMetal1 trunks run from there to in_p and in_n side by side on the north edge, which faces the hybrid, and to
out_p and out_n on the south edge, which faces the combiner, with each pin's termination beside it. The 24 gate
resistors sit above and below the row, and the straight and crossed drivers at the west and east ends. The
Q-path modulator uses the same extracted netlist. The hybrid, the combiner and the decoder are not drawn.

Behavioural model
-----------------

``model/vm.va`` is a Verilog-A vm with the ports of the transistor vm (module ``vm_va``). Each bit is a straight and
a crossed pair of conductances that switch smoothly with their enables, with the on and off capacitance across
each switch, the capacitance that a switch adds to its nodes when on, the gate coupling of a pair that is on,
the terminations and node capacitances, and the Ron-modulation term. OpenVAF compiles it (``make model``) to
``build/model/vm.osdi``. Its parameters are not typed in: ``benches/model.py`` fits them at each corner from
simulations of the extracted vm in 13 states. Against the transistors the model differs by 0.13 to 0.18 degrees
RMS over the 64 states at 28 GHz, at the five corners.

.. image:: plots/model_sweep.png

``make model-sweep`` runs every state from 26 to 32 GHz and the compression of every state at 28 GHz with the
model, at the five corners, and writes ``doc/model_sweep.txt`` (on commit 84acb07). The phase error across the
band misses the stretch limit of 2.6 degrees at ss_cold (2.72 degrees) and ss_hot (2.85 degrees), both at 32 GHz,
as the transistor runs do. The model's compression is not the product's: it carries only the on switches' Ron
modulation and gives an input P1dB about 5 dB above the transistors', so use it to rank states, and the p1db bench
for the figure.

Decoder
-------

The decoder is ``rtl/decoder.sv`` with the table ``rtl/code_table.mem``. Its testbench (``tb/``) loads all 64 words
through ``clk`` and ``load`` on the RTL and on the synthesised cell netlist, and checks each against the table and
against rules that do not come from the table: the signs of I and Q follow the quadrant of the word's phase, the
larger of |I| and |Q| follows the larger of |cos| and |sin| away from the diagonals, and |I| and |Q| move
monotonically within each quadrant. The reset test holds ``rst_n`` low from time zero with the clock stopped or
running and requires every output known and equal to word 0.

Through the stock OpenROAD flow (``flow/``, ``make flow``) the decoder routes with no violation in a core of 100.8
by 102.1 um, the least that the kit's power ring takes, with slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
and a 5% derate.

Using the IP
------------

The RF ports sit at 0 V DC, held by the vm terminations, so the neighbouring blocks must be AC-coupled. The IP
contains no ESD protection, because its ports face on-chip blocks. The hybrid and the combiner are lumped models
with a Q of 15, so the insertion gain and the match above hold for passives of that quality. The vm's extracted
netlist carries the resistance and capacitance of its wiring, and no inductance of the RF buses.
