Design notes
============

Each entry is a failure met while the circuit was built and drawn, with its cause and the fix. Figures name the
deck or run that made them. Runs named ``signoff sim`` were made with ``signoff sim signoff/phovec.toml BENCH
--corner CORNER``. Entries under the first circuit's headings ran on the schematic, and entries under "Drawn
vector modulator" and later ran on the extracted vm unless they say otherwise. Block decks of the hybrid,
combiner and vm alone, and the trial transients, were made while sizing and are not kept in the project,
except where a make target is named.

Hybrid and combiner
-------------------

**Hybrid quadrature off by 9 degrees.** The lossless closed-form values of the lumped coupler (L 400 pH,
k 0.711, end capacitors 54 fF, line-to-line capacitors 134 fF) gave 99 degrees between i and q at 28 GHz,
107 degrees at 32 GHz and 0.87 dB of excess loss once the Q = 15 loss resistors were added. The values were
fitted again with the loss in place (L 308 pH, k 0.754, 93 fF between the lines), which gives 90.8 degrees and
0.47 dB at 28 GHz at tt in an S-parameter deck of the hybrid alone with 25 fF loads.

**No room left for the vm load.** The lowest-loss fit of the hybrid drove the drawn end capacitor at i and q
to zero, so a larger vm capacitance could not be absorbed. The drawn part is now kept above zero, which costs
about 0.07 dB. With the measured vm node capacitance of 33 fF only 2 fF stays drawn, so the hybrid must be
fitted again if the drawn vm adds more than 2 fF a node.

**Combiner match falling at 32 GHz.** The classic Wilkinson values centred at 29.5 GHz put the best output
match at 29 GHz and left -17.2 dB at 32 GHz, -14.2 dB with the wcs capacitors. A fit weighted toward the top of
the band moved the best match to 30 to 31 GHz, and 32 GHz now stays at -21 dB or better over the cap corners.

**End capacitor of the hybrid driven negative by the drawn vm.** The extracted vm presents 37.5 to 38.9 fF a
side at its inputs and 45.6 to 47.5 fF at its outputs, from code 0 to +63 at tt (``make vm-nodes``, differential
drive with the far port shorted), against 20.8 to 22.5 fF for the schematic without its wire estimates. The
hybrid's end capacitor at i and q was 35 fF in all, so it would have gone to -3 fF. No capacitor is drawn there
now, and the lines were fitted again in a nodal model of the hybrid's half circuit with 38.2 fF at i and q, to
the response of the earlier design (L 306 pH, k 0.762, 9.6 fF at in and iso, 91.6 fF line to line). The model
gives -20.9 dB of input match, 90.7 degrees and 0.47 dB of loss at 28 GHz, as before the refit. The fitting
script was not kept. The combiner has room, and its end capacitor is set from 46.5 fF. The earlier node figure of
33 fF had been taken in single-ended drive, which leaves out twice the capacitance between the p and n nodes.

**Capacitor expressions cut short by xschem.** ``C={35f-vm_load}`` was netlisted as ``C={35f-vm_load``. The
quoted form ``C='35f-vm_load'`` is used instead.

Vector modulator
----------------

**Full scale weaker than planned.** The switch on-resistance is 728 ohm um at tt in the vm, not the 650 ohm um
of a lone device, so the full-scale code gives 38.5 ohm a side (1.30/50 S) instead of 31 ohm. The 0.3 um unit
was kept to hold the node capacitance near 33 fF. The vm loss is 9.4 dB at tt, inside its 10 dB budget, and
the equal-amplitude diagonal code moves from about 45 to about 32.

**Slow low bits.** A gate resistor of 188 kohm for bit 0 (58 um of rhigh) carries about 5.5 fF of its own
capacitance against a 0.6 fF gate, so the gate settled in 0.77 ns at tt and 1.10 ns at ss_cold, longer than
the 0.7 ns that the transient bench waits, and the gate sat close to AC ground anyway (swing ratio 0.17). Bits
0 and 1 now take bit 2's resistor (47 kohm, 14.4 um). They fall below ten times their gate reactance at ff_hot
(3 and 6 times), which costs little linearity because they carry 1/63 and 2/63 of the full-scale conductance.

**Gate wire load limits bootstrapping.** With the 6 fF gate-line estimate of bit 5, the gate of an on switch
follows 0.74 of its channel swing and an off switch 0.55, at 28 GHz and ff_hot. Without the estimate the
ratios are 0.98 and 0.86. The drawn vm must keep the bit 4 and bit 5 gate lines short and in a low-capacitance
metal.

**Port capacitance that seemed to rise with code.** Measured with the far port in 50 ohm, the vm input
capacitance rose from 31.7 fF at code 0 to 41.2 fF at code 63, which looked like the rise that an earlier plan
was faulted for. The extra is the far node seen through the on switch. With the far port shorted, the node
capacitance goes from 31.7 to 34.4 fF at tt, and that value is absorbed by the hybrid and combiner.

Drawn vector modulator
----------------------

**First draw carried too much wire.** The first layout put the p half in a row over the n half, joined the out
diffusions through the middle and ran the gate tracks above. It extracted 19.8 fF of wiring on each in node,
25.9 fF on each out node and 16 to 17 fF on the bit 5 gate nets. The out stripes crossed under the in spines, and
neighbouring gates alternated between straight and crossed, so every gate needed its own stub to a track. Each
unit is now one vertical diffusion strip (out, crossed p, in_p, straight p, out, crossed n, in_n, straight n,
out), so each gate row is one poly line across its bit's block. That gave 13.5 fF (in) and 15.3 fF (out) of RF
wiring and 5.5 fF on the bit 5 gates (``signoff extract signoff/vm.toml vm`` at commit 08a1c7f, the wiring
capacitors summed per net). The strip's two end regions add junction capacitance to the out nodes, so
the outputs carry about 8 fF more than the inputs.

**Upper metals measured worse for the RF buses.** In a trial of the row layout, the out spines were moved to
Metal3, Metal4 and Metal5 in turn, and the out-node wiring rose to 24.8, 27.4 and 30.0 fF. Each of about 64
contacts needs a via stack, and the landing pads of minimum area cost more than the fringe saved higher up. The
spines stay on Metal1 and Metal2 over their contact rows, and only the centre crossover climbs to Metal3 and
Metal4.

**Gate wire above the estimates on the small bits.** In the same extraction, the gate nets carry 5.3 to 5.7 fF (bit 5), 4.1 to
4.3 fF (bit 4), 3.4 to 3.7 fF (bit 3), 3.3 to 3.5 fF (bit 2), 3.7 to 4.0 fF (bit 1) and 0.7 to 0.8 fF (bit 0),
against estimates of 6, 6, 3, 1.5, 0.8 and 0.4 fF. The order nests the bits outward from bit 1 at the centre, so
the bit 5 and bit 4 tracks span only the smaller bits' blocks (23 and 14 um), and the small bits take the long
stubs. Moving one of each pair of gate stubs to Metal3 took about 1.5 fF off bits 1 to 3.

**Crossed pair of bit 5 drawn straight.** Every out region of a strip is shared by a straight and a crossed switch,
so the planted fault cannot wire the crossed pair straight in metal alone. Its patch splits bit 5's units into
their p and n halves and renets the rows that only the crossed switches use, with the same edit in the schematic,
so LVS still matches.

**Rule faults while drawing.** Metal1 pads under the minimum area, the generator's 0.26 um Metal1 on the strip
contacts too close to the gate heads (the heads moved 1.5 um out), via end caps on 0.16 um Metal1 spines, and a
short where the bit 0 straight and crossed driver lines met (the straight line now runs 0.6 um further out). All
were found by the kit's DRC deck through ``signoff run signoff/vm.toml --only drc``.

**Benches four times slower on the extraction.** Magic extracts every 0.3 um finger as its own device, 294 MOS
devices a vm against 76 in the schematic. sparam at tt took 57 s against 12 s (``signoff sim`` at commit 4d3cc0f), and p1db at ss_hot did not
finish in its 10 minutes (``signoff sim`` at commit 6a534f2). ``layout/parallel.py`` then merged the devices that shared model, length, finger width and
terminals into one device of the summed width, fingers, junction areas and perimeters, and that netlist held all
of Magic's capacitance (``make extracted``). sparam at tt then took 18 s and p1db at ss_hot 244 s (``signoff sim`` at commit cdf9118). Against
Magic's own netlist at tt, in the same sparam runs, the merged one moved phase_rms from 0.423 to 0.435 degrees, il_mean from -16.04 to -16.00 dB
and the worst S22 from -15.5 to -16.1 dB, because the kit's PSP model treats 32 fingers of one device and 32
single fingers apart in its edge terms. signoff/vm.toml keeps Magic's own netlist for vm_function.

**Fingers merged across their wiring.** The benches now simulate the vm's RC extraction, which ``make extracted``
passes through ``layout/reduce.py``. The script merges like fingers into one device of m fingers only where their
drains and sources lie within 2 ohm of each other and their gates and bodies within 100 ohm. A merged device sees
the mean voltage of its fingers' pieces, so the wiring of each net that it touches is reduced to the resistance
between those means, the net's own node and the other devices on it, and each capacitor on that wiring moves to
the nearest of them. Some branches of that network are negative, and the network as a whole is passive. The
error of a merge assumes that the fingers share the current equally, and it grows with the square of the wiring
between them over the merged device's on-resistance. On the present drawing any two fingers of one switch lie 52
to 102 ohm apart on the RF nets, the larger of their drain and source separations, against about 75 ohm for the 32
units of bit 5 together, so their currents differ widely and no fingers merge. The view of the benches is therefore Magic's netlist finger by finger,
and the viewcheck bench reads differences of 2e-11 deg and 3e-11 dB against it. A view with every bit merged
(``--merge-ohms 1000 --merge-gate-ohms 1000``) read 0.54 deg RMS phase difference, 0.19 dB of gain difference in
the worst state and 0.19 and 0.18 dB on the worst S11 and S22, so it fails the first two limits (0.1 deg and
0.05 dB). Both figures come from ``signoff sim`` of viewcheck at tt on commit 183538e, the second on a copy of
signoff/phovec.toml that names that view.

**One device of ng fingers turns every state.** In a trial on an earlier form of the script, made by hand and not
kept, the all-merged view written as devices of ng fingers in place of m single fingers turned Sdd21 by a further
2.4 deg in every state against Magic's netlist at tt, because the kit's PSP model does not treat ng fingers of
one device as ng separate fingers. The script merges with m, which the model multiplies exactly, and gives each
finger the mean of the merged fingers' junction areas and perimeters. The kit draws the width and length mismatch
of an instance once, so a device of m fingers varies in width and length as one finger would (4 nm and 2 nm),
where separate fingers average out. The threshold and mobility mismatch scale with m. The mismatch bench reads
pessimistic on merged devices for that reason. In the same trials, joining every piece of vss into one node
moved the merged view's gain by up to 2.9 dB, because the switch bodies reach the vss pin through about 335 ohm
of wiring and the terminations through 26 to 27 ohm. Joining the gate and driver nets moved nothing that the
check resolves. Every net keeps its wiring.

**Cost of the RC extraction.** Each run below is one ``signoff sim`` of signoff/phovec.toml on commit 183538e, or
of a copy of it that names Magic's netlist through ``parasitics = "rc"`` on the vm, on a machine shared with other
work and with a second run beside it. The benches' view comes from ``make extracted`` and holds the same fingers
today. sparam on Magic's netlist ran on the sources of commit c5c70fb and tran at ss_cold on those of 9034c78,
with the same decks and solvers for those benches. The times are ngspice's, from the run's deck to its output.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Magic's RC netlist
     - View of the benches
     - Capacitance only, CI of commit dfa37e8
   * - sparam, tt
     - 296 s
     - 295 s
     - 25 s
   * - idle, tt
     - 89 s
     - 87 s
     - 52 s
   * - tran, ss_cold and ss_hot
     -
     - 629 s and 727 s
     - 415 s (slowest corner)
   * - p1db, ss_hot
     -
     - stopped after 45 minutes, the first of its seven ramps done in 1825 s
     - 633 s
   * - viewcheck, tt
     -
     - 240 s
     -

Sparse 1.3 spends most of an AC run ordering the matrix: in six states of the core deck at 28 GHz on Magic's
netlist, 10.7 s of 15.4 s, against 0.2 s of 2.1 s with KLU, and sparam at tt took 107 s with KLU. The viewcheck
bench runs its two decks with KLU for that reason. KLU is not set for every bench, because in the p1db deck it
needed 182099 Newton iterations and 4254 time points for the first 0.5 ns of state 0 at ss_hot on the all-merged
view, against 1875 and 551 with Sparse 1.3. On Magic's fingers with Sparse 1.3 that 0.5 ns took 152 s, 104 s of
it in factoring, and the whole p1db run would take about three hours at ss_hot. The profiled decks were cut from the
benches' decks and are not kept. The RC extraction of the present drawing therefore does not fit the 30 minutes of CI. The merge
is meant for the redrawn wiring, where the units of a bit lie within a few ohm of each other, and the viewcheck
bench holds whatever it merges to Magic's netlist.

**Driver outputs of bits 0 and 1 too slow on the drawn lines.** The wiring bench read 122 driver outputs off their
levels at tt on the extraction (``signoff sim`` at commit cdf9118), all on bits 0 to 2, 0.5 ns after each clock edge. The drivers of bits 0 and 1
were scaled down from bit 2's by bit weight, although all three drive a 47 kohm resistor, and the drawn lines
from the driver columns to the resistors load them. Bits 0 and 1 now take bit 2's driver (0.8 um pMOS, 0.3 um
nMOS). The slowest output then came within 10% of its rail 0.55 ns after the edge, the decoder's delay included,
and the bench reads the outputs 1.0 ns after each edge.

**Gates settle later on the drawn vm.** The tran post now prints gate_settle_ns, the latest time after a clock
edge at which an I vm gate, averaged over a carrier period, is more than 1% of vdd from its rail. With the
windows 1.7 ns after each edge it read 1.81 ns at tt (``signoff sim`` on the sources of commit b7a7fd1), so the post gave no figure. The slowest gates were bits 1
and 2 (1.8 and 1.7 ns), whose 47 kohm resistors drive the gate wire above. The tran words are now 3.4 ns apart
and each window starts 3.0 ns after its edge. On the merged netlist gate_settle_ns read 1.79 ns at tt before
the driver change above (commit cdf9118), and 2.50 ns at ss_cold after it (commit b79535b), both by ``signoff
sim``. The CI run of commit 09fe097 gave 1.83 and 2.64 ns, and that of commit 07fd1e7, with the present table,
whose words switch other bits, 1.97 and 2.88 ns. The margin to the window at ss_cold is 0.12 ns, and the post
withholds its figure if a gate is still moving there.

**Terminations and their heads above the kit's current rating.** ``make currents`` drives +10 dBm of available
power at 28 GHz into port A and then into port B, from a 100 ohm differential source with 100 ohm at the other
port, in each of the 64 states. It prints the worst RMS current into each pin of both vms, into that pin's
termination and into its switch array, with the state where it occurs. A 0 V source in series with each pin gives
the pin's current. The termination's current is the rppd's admittance matrix, measured in the same run on replicas
of the same size, applied to the voltages of the termination's own three nets in the extraction. In the run below
it agrees with the current that the kit's rppd model computes in its own head branch within 1e-10 in every state,
port and corner. The switch array's current is the difference of the two phasors. The analysis is linear, so every
current is the small-signal one scaled to +10 dBm, which over-states it once the circuit compresses.
``make currents`` on commit 8c1a238 gave, worst over both vms, both sides and both ports:

.. list-table::
   :header-rows: 1

   * - RMS current, mA
     - tt
     - ss_hot
     - ff_hot
   * - vm input pin, from port A
     - 7.78
     - 7.39
     - 8.05
   * - Input termination, from port A
     - 5.34
     - 5.17
     - 5.66
   * - Input switch array, from port A
     - 3.82
     - 3.54
     - 3.87
   * - vm output pin, from port B
     - 6.99
     - 6.59
     - 7.19
   * - Output termination, from port B
     - 3.73
     - 3.56
     - 3.90
   * - Output switch array, from port B
     - 4.36
     - 4.10
     - 4.38

Each termination in the table is worst in a state where its own vm is at code 0 (state 16 for the I vm, 0 or 32
for the Q vm), because all the current of its pin then flows into it. The SG13G2 Process Specification rates rppd
at 1.2 mA per um of width (section Rppd), a contact at 0.3 mA and a Via1 cut at 0.4 mA (section Maximum Current
Densities, 11 years at 105 C). Magic's rppd generator, as the layout script places it with ``bar 0``, puts 17
contacts and 14 Via1 cuts in each head of the w 6 um input termination, and 8 and 7 in each head of the w 3 um
output termination. The kit's KLayout PCell draws a contact bar at these widths instead, for which the
specification gives no rating.

.. list-table::
   :header-rows: 1

   * - Rating
     - Input termination, w 6 um
     - Output termination, w 3 um
   * - Poly body
     - 7.2 mA
     - 3.6 mA
   * - Contacts of a head
     - 5.1 mA
     - 2.4 mA
   * - Via1 cuts of a head
     - 5.6 mA
     - 2.8 mA
   * - Worst current, ff_hot
     - 5.66 mA
     - 3.90 mA

The input terminations' bodies are within rating (79% at ff_hot), but their head contacts are not (111% at ff_hot,
105% at tt), and their Via1 cuts are at 101% at ff_hot. The output terminations are over in every part at ff_hot:
108% in the body, 162% at the contacts and 139% at the Via1 cuts. Only their body at ss_hot (99%) is within
rating. The head figures assume that the contacts share the current equally. Past the generator's cell, each
head's 0.38 um Metal2 strap (0.76 mA) and the single Via2 cut from each termination to the vss rail (0.4 mA) carry
the whole termination current, and they belong to the RF wiring that is to be redrawn.

The drawn vm puts about 25 ohm of vss wiring in series with each termination (effective resistance from the rppd's
vss head to the vss label in the extraction), so a replica driven at the pin's voltage would read the input
termination 44% high (6.18 against 4.30 mA at tt in state 0 from port A, in the run above). The same wiring holds
today's termination currents down. On the schematic, which has none, the bench gives up to 7.09 mA in an input
termination and 4.65 mA in an output one at ff_hot
(``signoff sim -j 2 signoff/phovec.toml currents --corner tt,ss_hot,ff_hot --schematic`` on commit e72a677). A
termination behind low-resistance wiring must therefore be sized for those figures: 24 contacts and 18 Via1 cuts a
head at the input, and 16 and 12 at the output, with an output body at least 3.9 um wide.

The project's extracted netlist carries the wiring resistance, because signoff/vm.toml extracts with
``parasitics = "rc"``. Magic's RC netlist taken by signoff itself (a copy of signoff/phovec.toml with
``parasitics = "rc"`` on the vm in place of its extracted netlist) gave every current within 0.8% of it at tt on
commit e72a677. At +5 dBm from port A in state 0 at tt (``--at available_dbm=5`` on that copy), the I vm's in_p
pin carries 4.38 mA, of which 2.42 mA goes into its termination and 2.16 mA into its switch array, and the out_p
switch array carries 1.67 mA. These agree with the 2.4, 2.1 and 1.7 mA that the design review found for the same
case on the RC extraction, whose 2.1 mA is the current into the in_p spine, so the pin itself carries about twice
that.

Decoder
-------

**Outputs undriven after mapping.** Yosys knew nothing of the kit's cells, so ``check -assert`` found every
output undriven after abc. The script now reads the Liberty file with ``read_liberty -lib`` before the RTL.

**Inverters behind the flip-flops.** The enables that reset to 1 were mapped to reset flip-flops with an
inverter on D and another on Q, so 18 outputs came from an inverter. A ``dfflegalize`` and a small techmap now
map them to ``sg13g2_dfrbp_1`` with D inverted and the output taken from Q_N.

**Yosys's own SPICE writer.** ``write_spice`` took the pin order from Liberty (``sg13g2_inv_1`` as A Y where the
kit's subcircuit is Y A) and wrote no supply pins. ``rtl/write_spice.py`` writes the netlist from the kit's
subcircuit pin order instead.

**Decoder built from an old table.** A transient run loaded the enables of the placeholder table, because the
decoder netlist had been synthesised before the searched table was installed. The decoder netlist depends on
the table in the Makefile, and every bench run starts from ``make all``.

**Unknown bits that were known, in Icarus.** Icarus 13.0 returns 1 from ``$isunknown`` on a bit of an unpacked
array element whatever its value, so the first reset test counted 96 unknown output bits where 24 were unknown.
The reset test now copies each case into a packed variable and compares each bit with 0 and 1.

**Decoded codes that read zero, in Icarus.** Icarus 13.0 loses a task's ``output`` argument when it is bound to
an element of a module array indexed by an argument of the calling automatic task, and the first run of the
testbench printed 67 false failures. The decode is now a function whose result is assigned directly.

**Specify paths of the kit's cell models.** Icarus prints "sorry: ifnone with an edge-sensitive path is not
supported" for many specify paths of the kit's Verilog models. The testbench runs without ``-gspecify`` and
takes no timing from them, so ``tb/run.py`` drops that line alone, and stops on any other ``sorry``.

**Core under 100 um in the flow.** The first flow run, with ``CORE_AREA = 20 20 120 120``, gave a core of 99.84 by
94.50 um, under the 100 um that the kit's power ring needs, because the floorplan moves the core edges inward to
whole sites (0.48 um) and rows (3.78 um). The core edges now lie on that grid (19.2 18.9 120 120.96), which gives
100.80 by 102.06 um, and ``flow/run.py`` refuses a core under 100 um a side.

**Phase path longer in the flow than in the synthesised netlist.** The routed decoder's worst path from ``phase`` to
a register is about 2.0 ns at the slow Liberty corner, against the 1.38 ns (1.17 ns path plus 0.21 ns setup) that
OpenSTA gave on the unplaced synthesised netlist (see "Setup time of the decoder"), because the flow's pins sit
round a 140 um die and placement adds buffers. At the 3.4 ns clock of
the transient benches it still leaves 1.28 ns of slack (``make flow`` on the sources of commit 02e2523).

Code table
----------

**All-off pair rejected by the search.** The five-corner search stopped on a candidate of zero transmission. With
both paths off, the straight and crossed off-state couplings of each X-quad cancel exactly, so the superposed
pair (0, 0) transmits nothing, and its logarithm is not finite. Pairs that transmit nothing at some corner are now
left out of the candidates.

**Minimax shrank the constellation.** The first five-corner search (``make code-table``) took the target radius
of least worst-corner cost, 0.55 of the reach, and the verified table lost 2.1 dB of mean insertion gain at tt
against the table searched at tt alone (-18.05 against -16.04 dB, -19.97 dB at ss_hot), to bring the worst RMS
phase error to 1.36 degrees. The sweeps showed why: the worst cost rises only from 0.48 to 0.56 between radii of
0.55 and 0.70, while the loss falls by 2 dB, because the compression of each vm moves with Ron less in its small
codes. The search now keeps the largest radius whose worst cost lies within 20% of the least. The installed table
(``rtl/code_table_corners.txt``, from ``make code-table`` on the sources of commit cf544ca, which installed it) verifies at 0.51 to
1.57 degrees and 0.10 to 0.20 dB RMS over the five corners, with mean gains of -15.3 to -17.7 dB. The second
verification round corrected what superposition of the two paths missed (up to 7.4% of a state's transmission).

**Word 0 away from the full-scale I state, and codes that stepped back.** The search placed its targets at
absolute angles and took the best of eight rotations within one step, so state 0 landed at (I, Q) = (-37, +24),
146 degrees round the code space. The p1db bench, whose comments take states 0, 16 and 8 as full-scale I,
full-scale Q and a diagonal, measured three states of mixed codes instead, and the mismatch bench's cardinal and
diagonal states were not the ones named. The same table broke the decoder testbench's monotonic rule at three
steps next to the I axis, where |I| rose by 1 or 2 codes past the axis (words 6 to 9 and 38 to 39). Both came
from the search alone. The targets now follow each corner's full-scale I state, so state k lies at k times 5.625
degrees in code space, and each state is picked from its 40 best candidates (160 where those admit no path)
by a cyclic shortest path that keeps the signs of each quadrant, the larger component of |cos| and |sin|, and
|I| and |Q| monotonic within each quadrant. The table installed by ``make code-table`` on the sources of commit
0d39710 (``rtl/code_table_corners.txt``) verifies at 0.46 to 1.60 degrees and 0.07 to 0.19 dB RMS over the five
corners, a worst cost of 0.515 against 0.53 for the table it replaced, with the same mean gains.

Model
-----

**Gate coupling of an on pair.** The first fit of the Verilog-A vm treated each pair as a series branch with node
shunts, and left a 0.197 degree RMS difference from the transistors at tt, almost all of it a common offset of
0.195 degrees. An on switch's channel couples to its gate, and the p and n gates of a pair meet at their driver
through their rhigh resistors, so a pair that is on adds capacitance between the p and n sides, about 0.3 fF
between the outputs with every straight pair on. A 0.1 fF error there turns the whole constellation by 0.05
degrees. Each pair now has a coupling ``cgate`` between the middles of its two channels, fitted with the other
terms by least squares, and the difference fell to 0.016 degrees at tt (model bench at tt on the sources of
commit c51286e).

**A pair that does not conduct.** With the gate nets of bits 2 and 3 shorted (the model fault), bit 2 enabled alone
leaves the shared gate at a third of vdd, and at ss_cold that pair conducts no better on than off, so the fit
stopped with an error. Such a pair now takes no share of the off branch, and the bench measures the faulted vm.
The fit still refuses a pair whose admittance does not change at all.

**Where the model fault's short must sit.** Shorting the driver outputs of bits 2 and 3 would leave model_phase
met, because the stronger driver sets both gates, the vm stays additive and the single-pair runs describe it
exactly. The planted short joins the gate nets after their rhigh resistors, where each driver pulls through its
own resistor, so one bit enabled alone sets the shared gate to a third or two thirds of vdd and the sum of the
single-pair runs no longer matches both bits on. It gave 3.63 degrees at tt and 5.16 at ss_cold, against 0.016
and 0.012 without it (model bench on a patched copy of the sources of commit 575fc1b).

**Negative off conductance.** The fitted off conductance of each pair is negative (about -16 uS for bit 5). The
off switch's path through its gate and rhigh to the driver is a T network, whose equivalent branch across the
switch has a negative real part. The model keeps the fitted value.

**Compression of the model is 5 dB too high.** The model carries only the on switches' Ron modulation, fitted at
DC with the gate held at its driver. At tt it gives an input P1dB of 17.1 to 17.2 dBm in states 0, 16 and 8,
against 11.8 to 15.0 dBm on the transistors, because it leaves out the off switches turning on and the junctions
at large swing. The compression record of ``make model-sweep`` ranks the states and says so, and no figure of the
datasheet's compression comes from it.

Crossings
---------

``make crossings`` ran sparam and vmcodes at the four AC crossings and tran at the decoder's, each as its own
``signoff sim`` (build/crossings/summary.md), first on the sources of commit 09fe097 and again on those of
commit 28ef904, after the code table was chosen with state 0 on the I axis. Every binding row held both times, so
no block needed mending and no row was added. The second run gave:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Phase RMS
     - Gain RMS
     - Mean gain
     - S11, S22 worst
     - vm order errors
   * - ss MOS, -40 C, 1.32 V, bcs passives
     - 1.14 deg
     - 0.16 dB
     - -15.7 dB
     - -16.3, -17.4 dB
     - 0
   * - ff MOS, 85 C, 1.08 V, wcs passives
     - 1.15 deg
     - 0.11 dB
     - -16.8 dB
     - -15.1, -13.2 dB
     - 0
   * - tt MOS, 27 C, 1.2 V, wcs passives
     - 1.15 deg
     - 0.13 dB
     - -15.8 dB
     - -14.6, -13.9 dB
     - 0
   * - tt MOS, 27 C, 1.2 V, bcs passives
     - 0.77 deg
     - 0.14 dB
     - -16.5 dB
     - -16.8, -17.4 dB
     - 0

The decoder's crossing (ss MOS, -40 C, 1.08 V, bcs passives) gave a worst tran phase error of 2.08 degrees with
every enable at its table level, and gate_settle_ns of 2.01 ns. The stretch row on the RMS phase error across
the band was missed at two crossings, 2.85 degrees (tt with wcs passives) and 2.69 degrees (ff at 1.08 V with wcs
passives), against 2.6. It gates nothing. The table is chosen at the five corners, where process and passives
move together, so a crossing that splits them sees up to 2.5 times the tt phase error.

Benches
-------

**Setup time of the decoder.** The transient bench first set each word 0.15 ns before its clock edge. The
decoder's table logic takes longer than that from phase to D, so a trial run kept word 0 through the next load
and gave the same phase in both windows. Words set just after the previous edge, in 1.05 ns slots, then worked at
tt, but at ss_hot six enables were still moving in the windows (one read 0.85 to 1.08 V), a sign of flip-flops
clocked while D was changing. OpenSTA on the synthesised netlist gives 0.75 ns from phase to D, plus 0.13 ns of
setup, at the typical Liberty corner, and 1.17 plus 0.21 ns at the slow one (1.08 V, 125 C). The tran bench now
clocks a word every 1.6 ns, which leaves 1.5 ns of setup, and the wiring bench, which runs at tt alone, every
1.25 ns.

**Word 0 lost at the fast corners.** At ff_cold and ff_hot the first clock edge, 0.27 ns after load rose,
stored the wrong value in i_cross_n[5], although the word was 0 before and after. The edge came while the
decoder's logic was still settling from load, through a path that glitches. Reset and load are now released at
0.1 ns and the first edge comes at 1.6 ns.

**Gates still settling in the windows.** With the windows 0.7 ns after each edge, as first planned, the tran
phase errors at tt differed from the AC ones of the same words by up to 1.1 degrees, and at ss_cold they reached
11.3 degrees, alternating in sign from word to word. The gates of bits 2 to 4 were still 130 mV (tt) and 357 mV
(ss_cold) from their rails at the window. Their time constant is the gate resistor, sized for ten times the gate
reactance, times the gate plus its wire estimate, and the decoder adds its clock-to-output delay. The gates
settle within 1% of their rails 1.1 ns after the edge at tt and 1.6 ns at ss_cold, and a tt run that waited
2.3 ns agreed with AC within 0.1 degrees. The windows now start 1.7 ns after each edge. A faster settling would
need smaller gate resistors, against the linearity rule, or shorter gate wires in the layout.

**Transient cost.** The decoder has 1542 transistors, and a Newton iteration of the whole circuit takes about
22 ms. With 1 ps steps the first 10.9 ns transient took over 10 minutes at tt, and a 13.75 ns run with the
truncation-error tolerance at 1 took over 14 minutes at ss_cold. Trapezoidal integration with the default
tolerance and a 20 ps maximum step lets the steps grow between words and stay near 2 ps under the carrier, and
the windows hold four carrier periods. The slow ss_cold run had a second cause: the decoder alone took 232 s at
ss_cold against 49 s at tt for the same number of iterations, 169 s of it in matrix factoring, while no single
cell type was slower cold. KLU brought it to 44 s, so the transient decks select it (``.option klu``). The AC
benches keep the default solver. The wiring bench, which reads only logic levels, runs with a 100 ps
maximum step and the default relative tolerance.

**Comparison read as a redirection.** In the control block of the vmcodes deck, ``let negative = code < 0`` was
taken by ngspice as output redirected to a file named ``0``, so every enable level became undefined and each
``alter`` failed. The deck uses ``lt``, and a code column written beside each transmission lets the post confirm
that the codes ran from -63 to +63 in order.

**Compression measured from one port only.** The p1db bench drove port A alone, while the datasheet offered
either port as the input of a reciprocal cell. Driven from port B, every state compresses 2.5 to 3.0 dB earlier
at every corner, and the worst input P1dB falls from +8.9 to +6.2 dBm (state 8, ss_hot), still above the
specification's +5 dBm (``signoff sim`` of p1db at each corner on commit 40cae6d). An AC deck made from the
p1db run at ss_hot, and not kept, gives the cause. Per volt of source, the I vm's driven nodes swing 0.291 V
from port A (its inputs) and 0.364 V from port B (its outputs) in state 8, and 0.338 V and 0.459 V in state 16,
because the vm's output terminations are 100 ohm against 50 ohm at its inputs, sized apart for S22. The bench
now has a source behind 50 ohm at each port, ramps the three states from port A and then from port B, and
takes the worst of the six. The datasheet asks you to connect the direction of higher power to port A. The
sparam post prints reciprocity_error_max, the largest of abs(Sdd21 - Sdd12) / abs(Sdd21) over the states and
the band (3.4e-5 at tt, ``signoff sim`` of sparam on commit 2b7981f).

**IM3 of the vm against overdrive.** With tones of 0 to 8 dBm the vm's IM3 hardly moved with the gate drive
(0.16 of the Ron-modulation model's slope), because at those levels a mechanism that the model leaves out
dominates. The tones were lowered to -12 to -4 dBm. The slope against amplitude then is 0.97 of the model's,
but against overdrive only 0.73 at tt. Replacing the rppd terminations with ideal resistors or removing the
crossed switches changed IM3 by under 0.1 dB, so neither causes it. This was the first attempt on the row.

**IM3 against overdrive, threshold.** The im3 bench took the overdrive from a constant-current threshold (0.452 V
at tt), which made the slope look closer to the model's than it is. It now takes it from the extrapolated
threshold of a Ron sweep of one 0.3 um switch finger at 10 mV drain (the tangent at peak transconductance, less
half the drain voltage): 0.558 V at tt, 0.673 V at ss_cold and 0.528 V at ff_cold. A 1 um device reads 16 mV
lower, a narrow-width effect. The overdrive slope ratio on the schematic reads 0.60, 0.35 and 0.71 there, against
0.73, 0.50 and 0.82 with the old threshold. Both thresholds are printed.

**IM3 against overdrive, second attempt: mechanisms one at a time.** A study deck of the vm's straight half at code
+63 in the im3 bench's network varies one mechanism a case (``make im3-study`` on the schematic of commit
8cd4c87, with the gate-wire estimates still in place). Junctions
scaled by 1e-3, overlap removed and the gate resistor halved or tripled each moved the ratio by 0.02 or less. The
gate-wire estimates moved it only at ss_cold (0.35 to 0.41). Setting the length terms of the kit's velocity
saturation to zero raised it from 0.60 to 0.75 at tt, from 0.35 to 0.46 at ss_cold and from 0.71 to 0.83 at
ff_cold. At 0.13 um the channel compresses with its own voltage by a term that hardly depends on overdrive (g3/g1
of -3.35 V^-2 at 1.2 V of gate and -4.07 V^-2 at 0.96 V). The model's own square-law switch in the same network
reads only 0.67, 0.61 and 0.71, because at full code Ron (38.9 ohm at tt) is comparable to the 58 ohm around it,
and 1.02 to 1.03 with that network scaled up twenty times. A switch that follows the model exactly would
therefore miss 0.8 in situ. At ss_cold the -8 dBm tones are also large against its 0.19 V of overdrive: 12 dB
lower tones lift it to 0.51.

**IM3 against overdrive, third attempt: design changes.** Copies of the vm with changed values were run through
the project's benches on the schematic of commit 8cd4c87. A 0.4 um unit gave 0.69, 0.46 and 0.79 at tt, ss_cold and ff_cold.
Switches 0.26 um long at the same Ron gave 0.76, 0.67 and 0.78, and with the gate resistors shortened to keep
ten times the gate reactance 0.75, 0.66 and 0.77, with 1.9 to 3 dB more input P1dB (11.45 dBm at ss_hot), but
the stretch phase error across the band reached 2.61 degrees at ff_cold, and the fingers left the 0.3 um grid
of the drawing. None reached 0.8 at the three corners, so the vm was left unchanged and the row stands unmet with
its best figure, 0.71 at ff_cold.
