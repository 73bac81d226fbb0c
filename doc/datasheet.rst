phovec datasheet
================

phovec shifts the phase of a 28 GHz signal in 64 states of 5.625 degrees between two 100 ohm differential ports,
on IHP SG13G2. It is meant for the beamforming element of a TDD phased array. The network is passive and
reciprocal, so one cell serves transmit and receive and either port can be the input. Port A takes 0.4 to
1.3 dB more power before it compresses (Results), so connect the direction of higher power, normally transmit,
to port A.

.. code-block:: text

               +--------+  i  +--------+  +---------+  +--------+  +-----------+
    rf_a  ==== | qhyb   |=====| imatch |==| vm (I)  |==| omatch |==|           |
    100 ohm    | 90 deg |     +--------+  +---------+  +--------+  |  wcomb    | ==== rf_b
    diff       | hybrid |  q  +--------+  +---------+  +--------+  |           |      100 ohm diff
               |  iso=R |=====| imatch |==| vm (Q)  |==| omatch |==|           |
               +--------+     +--------+  +---------+  +--------+  +-----------+
                                               ^  24 active-low enables: straight and crossed apart
                 phase[5:0] --> decoder (registered, clk, load, rst_n)

Design
------

A differential quadrature hybrid splits the signal into I and Q. Each path passes through an X-type vector
modulator (vm), a set of crossed sg13_lv nMOS switch quads weighted 1:2:4:8:16:32, which weights the path with a
signed code. The straight pairs of a bit pass the signal and the crossed pairs invert it. A differential
Wilkinson combiner sums the two paths. Each switch gate is driven by a CMOS inverter through its own rhigh
resistor, so that the gate follows the channel and the switch stays linear. The switch bodies sit on the
substrate.

Each vm and its four 140 ohm rppd terminations form a pi pad (shunt termination, series switches, shunt
termination) that is matched at about 50 ohm a side at both ports, so the vm can face either direction. The
decoder codes each vm's straight and crossed magnitudes apart. Their difference, the net code, sets the vector,
and a bit with both pairs on carries equal and opposite currents to the outputs, so it only loads the ports.
Every net code is taken on the pair whose port impedance lies closest to full scale's, within a reflection of
0.013 at tt and 0.050 at ff_cold over the states of the table (``rtl/code_table_corners.txt``, from ``make
code-table`` on the extracted vm), so the hybrid and the combiner see the same load
in every state. Short L sections (imatch, omatch) join each vm to the hybrid and the combiner. The hybrid, the
combiner and their sections are lumped, with a Q of 15, were fitted together over 26 to 32 GHz to the vm's
full-scale ports, and absorb the vm's node capacitance.

A registered decoder maps the 6-bit phase word to the 24 active-low enables of the two modulators through a fixed
code table. The table was chosen over the five corners from simulations of the core with the drawn vm, so that
the worst corner's phase and gain errors are least. State 0 is the full-scale I state, and state k lies k times
5.625 degrees round the constellation, with both net codes monotonic within each quadrant.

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
     - 2.07
     - 2.97
     - 2.42
     - 1.74
     - 1.43

The settling times are gate_settle_ns of the tran bench in the CI run of commit a38e17d. The transient benches
load a word every 3.6 ns and measure the phase 3.2 ns after each edge. The decoder is timed in the stock
OpenROAD flow for a 3.4 ns clock, with ``phase`` and ``load`` changing 0.1 to 0.2 ns after an edge, so a word
every 3.6 ns leaves it more slack than the flow reports.
On the unplaced synthesised netlist the decoder needs 1.38 ns from ``phase`` to the clock edge at the slow Liberty
corner (1.17 ns of path and 0.21 ns of setup, OpenSTA, design notes). In the routed decoder the path from
``phase`` to a register is about 2.0 ns at the slow corner, because the flow's pins sit round a 140 um die
(``make flow`` on the sources of commit 02e2523), and the worst setup slack of the flow bench is 0.50 ns (CI run
of commit a38e17d). Change ``phase`` and ``load`` between 0.1 and 0.2 ns after a rising edge, as the flow's
constraints assume. During a word change the old and new enables overlap for part of the settling time, so the phase passes
through other states before it settles. Do not transmit or receive in that time.

Results
-------

Every figure comes from ``.ci/run`` on a clean clone of commit a38e17d (2026-12-22), which runs ``signoff run``
on signoff/phovec.toml and signoff/vm.toml, unless another run is named. The commits after it change documents
and plots only. "Extracted" means the core with the drawn
vm in both paths, as a reduced view of Magic's extraction with the resistance and capacitance of its wiring, and
the lumped hybrid, sections and combiner. "Model" means the Verilog-A vm in both paths.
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
     - 0.47 deg
     - ss_cold
     - extracted
   * - RMS gain error, 64 states, 28 GHz
     - at most 1.5 dB
     - 0.13 dB
     - ff_cold
     - extracted
   * - Mean insertion gain, 28 GHz
     - at least -26 dB
     - -14.95 dB
     - ss_hot
     - extracted
   * - Input reflection, worst state, 26 to 32 GHz
     - at most -8 dB
     - -19.0 dB
     - ss_hot
     - extracted
   * - Output reflection, worst state, 26 to 32 GHz
     - at most -8 dB
     - -13.0 dB
     - ss_hot
     - extracted
   * - Input P1dB, from either port, 28 GHz, state 52 (see below)
     - at least +5 dBm
     - +8.6 dBm (port B)
     - ss_hot
     - extracted
   * - IM3 slope against amplitude, share of the Ron-modulation model's, one vm at code +63 between 100 ohm
       differential ports, two tones at 27.5 and 28.5 GHz of -15, -11 and -7 dBm each
     - 0.9 to 1.1
     - 0.94
     - ss_hot
     - extracted vm
   * - IM3 slope against overdrive, share of the Ron-modulation model's
     - 0.8 to 1.2
     - 0.41 (missed)
     - ss_cold
     - extracted vm
   * - Mismatch RMS phase error, 8 states, 16 samples
     - at most 4 deg
     - 0.59 deg
     - tt
     - extracted
   * - Mismatch RMS gain error, 8 states, 16 samples
     - at most 1.5 dB
     - 0.10 dB
     - tt
     - extracted
   * - Worst phase error of 8 words loaded through the decoder
     - at most 4 deg
     - 0.98 deg
     - ff_cold
     - extracted
   * - Static supply current
     - at most 1000 nA
     - 77 nA
     - tt
     - extracted
   * - Model against transistors, RMS phase difference, 64 states, 28 GHz
     - at most 1 deg
     - 0.14 deg
     - ff_cold
     - model and extracted
   * - Decoder testbench failures, words checked, unknown bits after reset
     - 0, 64, 0
     - 0, 64, 0
     -
     - RTL and cell netlist
   * - Decoder routing violations, setup and hold slack at 5% derate
     - 0, 0 ns, 0 ns
     - 0, 0.50 ns, 0.13 ns
     - slow, fast
     - routed decoder
   * - Stretch: RMS phase error across 26 to 32 GHz
     - at most 2.6 deg
     - 1.60 deg
     - tt
     - extracted
   * - Stretch: input P1dB, from either port
     - at least +10 dBm
     - +8.6 dBm (missed)
     - ss_hot
     - extracted

The p1db bench drives each port in turn from a source of 50 ohm a side, with 50 ohm a side at the other port,
and ramps state 52, which compressed most of the 64 states from either port at +10 dBm at ss_hot (``make
p1db-scan``, "Compression" below). From port B it reaches its 1 dB point at +8.6 dBm (ss_hot) to +14.1 dBm
(ff_cold), and from port A with 0.4 to 1.3 dB more power, at +9.5 dBm (ss_hot) to +14.6 dBm (ff_cold). The
stretch limit is missed at ss_cold (+8.9 dBm) and ss_hot. Drive either port with no more than +5 dBm, the
specification's P1dB level. Above it, at 1.32 V, the gate of an on switch can swing more than the kit's 1.6 V
rating from its channel.

The network is reciprocal: abs(Sdd21 - Sdd12) stays below 3.5e-5 of abs(Sdd21) over the 64 states and the band
at every corner. The common-mode output of a differential input is 38.2 dB (ss_hot) to 44.3 dB (ff_cold)
below the differential output, in either direction.

Every state holds the vm's port impedance, so the match changes little from state to state ("Port match"
below). The mean insertion gain of -13.4 to -15.0 dB over the corners includes 6 dB of vector sum, and the loss
of the vm pads, the hybrid, the combiner and the sections.

The IM3 slope against amplitude holds at the tone levels of its row. At higher tones, and on the core in states
where a modulator has both halves on, IM3 departs from the model's slope.

The IM3 slope against overdrive stays unmet, recorded as out of reach after three attempts (``doc/records/``):
the model's own square-law switch, placed between the impedances around the vm, reads only 0.61 to 0.71 of the
model's slope, so the row cannot be met in the circuit. The README gives the range of every figure over the
corners.

Phase and gain of the 64 states
-------------------------------

The curves below are drawn by ``benches/characterise.py`` (``make plots``) from the tt runs of the sparam,
tran and p1db benches in the CI run of commit a38e17d, and the layout by ``layout/plot.py`` (``make layout-plot``)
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

Each curve is the worst of the 64 states at each frequency, at tt. Because every state holds the vm's port
impedance, the states lie within 5 dB of each other at 28 GHz (Sdd11 -27.9 to -23.3 dB, Sdd22 -25.3 to
-22.1 dB), and both matches are worst at 26 GHz, in states 39 and 37, as read from the sparam results of the
same tt run on the extracted core.

Compression
-----------

.. image:: plots/compression.png

Gain against available input power at 28 GHz, tt, in state 52, from the p1db bench's power ramp into port A
(solid) and into port B (dashed). Of the 64 states, state 52 compressed most from either port at +10 dBm at
ss_hot (``make p1db-scan`` on the sources of commit af27b50, ``doc/p1db_scan.txt``): the Q vm carries a large
negative net code on its crossed pairs and the I vm a pair with some bits on in both halves. That scan ranks the
states at one power and one corner, and states 51 and 55 compressed within 0.03 dB of state 52 there, so at some
corners another state reaches its 1 dB point a little before state 52. State 52's input P1dB is +12.7 dBm from
port A and +12.0 dBm from port B at tt, and +9.5 dBm and +8.6 dBm at ss_hot.

Word changes
------------

.. image:: plots/word_change.png

The gates of the I modulator through the eight words of the tran bench, at tt. Each gate settles through its own
rhigh resistor and its drawn gate line. The grey bands are the measurement windows, 3.2 ns after each edge.

Layout
------

.. image:: plots/vm_layout.png

The I-path modulator as drawn, 84.5 by 45.5 um (vm.area_um2 = 3845.7 um2 in the CI run of commit a38e17d). The
63 unit X-quads and their dummies form one row in the middle, with bit 1 at the centre and bits 2 to 5 nested
outward in common centroid, and bit 0's p and n halves at the two ends. The n half is the p half turned 180
degrees about the centre. Every unit climbs to the buses of its row, which are fed at the row's centre, and
TopMetal1 trunks run from there to in_p and in_n side by side on the north edge, which faces the hybrid, and to
out_p and out_n on the south edge, which faces the combiner, with each pin's 140 ohm termination beside it. The 24 gate
resistors sit above and below the row, and the straight and crossed drivers at the west and east ends. The
Q-path modulator uses the same extracted netlist. The hybrid, the combiner and the decoder are not drawn.

Behavioural model
-----------------

``model/vm.va`` is a Verilog-A vm with the ports of the transistor vm (module ``vm_va``). Each bit is a straight and
a crossed pair of conductances that switch smoothly with their enables, with the on and off capacitance across
each switch, the capacitance that a switch adds to its nodes when on, the gate coupling of a pair that is on,
the terminations and node capacitances, and the Ron-modulation term. A bit with both pairs on is two pairs on,
so the constant-impedance coding needs nothing new in the model. OpenVAF compiles it (``make model``) to
``build/model/vm.osdi``. Its parameters are not typed in: ``benches/model.py`` fits them at each corner from
simulations of the extracted vm in 13 states, and the core around it keeps its hybrid, sections and combiner.
Against the transistors the model differs by 0.12 to 0.14 degrees RMS over the 64 states at 28 GHz, at the five
corners.

.. image:: plots/model_sweep.png

``make model-sweep`` runs every state from 26 to 32 GHz and the compression of every state at 28 GHz with the
model, at the five corners, and writes ``doc/model_sweep.txt`` (on the sources of commit af27b50). The phase error
across the band stays within the stretch limit of 2.6 degrees at every corner, at most 1.62 degrees at 32 GHz at
tt, as in the transistor runs. The model's compression is not the product's: it carries only the on switches' Ron
modulation and gives an input P1dB about 5 dB above the transistors', so use it to rank states, and the p1db bench
for the figure.

Decoder
-------

The decoder is ``rtl/decoder.sv`` with the table ``rtl/code_table.mem``, whose 24-bit words hold the I straight,
I crossed, Q straight and Q crossed magnitudes. Each registered enable is the inverse of its table bit. Its
testbench (``tb/``) loads all 64 words through ``clk`` and ``load`` on the RTL and on the synthesised cell netlist,
and checks each against the table and against rules on the net codes (straight less crossed) that do not come from
the table: the signs of the I and Q net codes follow the quadrant of the word's phase, the larger of the two follows
the larger of ``|cos|`` and ``|sin|`` away from the diagonals, and both move monotonically within each quadrant.
The reset test holds ``rst_n`` low from time zero with the clock stopped or running and requires every output
known and equal to word 0.

Through the stock OpenROAD flow (``flow/``, ``make flow``) the decoder routes with no violation in a core of 100.8
by 102.1 um, the least that the kit's power ring takes, with slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
and a 5% derate.

Using the IP
------------

Drive either port with no more than +5 dBm, the specification's P1dB level. Above it, at 1.32 V, the gate of an
on switch can swing more than the kit's 1.6 V rating from its channel.

The RF ports sit at 0 V DC, held by the vm terminations, so the neighbouring blocks must be AC-coupled. The IP
contains no ESD protection, because its ports face on-chip blocks. The hybrid and the combiner are lumped models
with a Q of 15, so the insertion gain and the match above hold for passives of that quality. The matching
sections are the lines that join the vm to the hybrid and the combiner, 60 pH each at a Q of 15; a layout of the
blocks must keep that inductance, or the hybrid and combiner must be fitted again for what it has (``make
refit``). The vm's extracted netlist carries the resistance and capacitance of its wiring, and no inductance
of the RF buses.
