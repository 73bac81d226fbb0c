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

**End capacitors taken by the redrawn vm.** The redrawn vm presents 51.8 fF a side at its inputs and 75.7 fF at
its outputs (mean of codes 0 and +63, ``make vm-nodes``), more than the 38.2 fF that the hybrid's lines absorb
and the 64 fF of the combiner's arm ends. ``make refit`` fits the lines again to the response of the earlier
design over 26 to 32 GHz, in a nodal model of each half circuit with the Q = 15 losses, and prints the response
of both. The hybrid takes L 301.2 pH, k 0.772 and 3.0 fF at in and iso (91.6 fF line to line, unchanged), which
gives 90.35 deg and 0.53 dB of loss at 28 GHz against 90.69 deg and 0.47 dB, and an input match of -19.3 dB
against -20.8 dB. The combiner draws no end capacitor at a and b and takes L 363.3 pH and 128.5 fF at its out end,
which gives -18.3 dB of output match at 28 GHz and -33 dB at 32 GHz against -23.4 and -25.7 dB, and 0.57 dB of
loss against 0.49 dB. The vmcodes bench takes the impedances around the vm from ``make vm-ports`` on the refitted
core (41.56 + j6.24 ohm and 38.81 + j19.85 ohm a side).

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
devices a vm against 76 in the schematic. sparam at tt took 57 s against 12 s (``signoff sim`` at commit 4d3cc0f),
and p1db at ss_hot did not finish in its 10 minutes (``signoff sim`` at commit 6a534f2). A script merged the
devices that shared model, length, finger width and terminals into one device, which brought sparam to 18 s and
p1db to 244 s (``signoff sim`` at commit cdf9118). That script merged only what shared every terminal, so it had
nothing left to merge once the wiring's resistance was extracted, and ``layout/reduce.py`` replaced it (see
"A view of the RC extraction that the benches can afford").

**Driver outputs of bits 0 and 1 too slow on the drawn lines.** The wiring bench read 122 driver outputs off their
levels at tt on the extraction (``signoff sim`` at commit cdf9118), all on bits 0 to 2, 0.5 ns after each clock edge. The drivers of bits 0 and 1
were scaled down from bit 2's by bit weight, although all three drive a 47 kohm resistor, and the drawn lines
from the driver columns to the resistors load them. Bits 0 and 1 now take bit 2's driver (0.8 um pMOS, 0.3 um
nMOS). The slowest output then came within 10% of its rail 0.55 ns after the edge, the decoder's delay included,
and the bench reads the outputs 1.0 ns after each edge.

**Gates settle later on the drawn vm.** The tran post prints gate_settle_ns, the latest time after a clock
edge at which an I vm gate, averaged over a carrier period, is more than 1% of vdd from its rail. With the
windows 1.7 ns after each edge it read 1.81 ns at tt (``signoff sim`` on the sources of commit b7a7fd1), so the
post gave no figure. The slowest gates were bits 1 and 2 (1.8 and 1.7 ns), whose 47 kohm resistors drive the gate
wire above. The tran words are now 3.4 ns apart and each window starts 3.0 ns after its edge. The post withholds
its figure if a gate is still moving there.

**RF wiring of 8 to 90 ohm, unequal for straight and crossed switches.** The first drawing ran its RF spines on
0.16 um of Metal1 (out rows) and 0.2 um of Metal2 (in rows) along the 51 um row, fed from the row's ends, and the
benches simulated an extraction with capacitance only. Extracted with its resistance (``parasitics = "rc"``),
the wiring in series with bit 5 was 8.4 ohm on the inputs and 22 to 32 ohm on the outputs, 11 to 42% of the
bit's own on-resistance, against 1.2 to 3.7% for bit 0, and on the outputs the crossed switches of each bit saw
more wiring than the straight ones (bit 5 of out_n 25.7 and 31.7 ohm). The bits lost their binary weights and
positive and negative codes their symmetry: the shifter read 7.1 to 7.8 deg of RMS phase error at the five
corners. The spines also carried three to six times the kit's current rating at +5 dBm.

Every contact now climbs at its own unit to a bus of its row. The in rows go through Via1 and Via2 to a 1.3 um
Metal3 bus, in_p's above the row and in_n's below it. The centre out row goes through Via1 to Via4 and a line of
TopVia1 to a 1.64 um TopMetal1 bus over the row, and the outer out rows along Metal1 fingers to 1.8 um Metal2
buses above and below it. The straight and crossed switches of a unit share its in contact, and on the outputs
the centre row serves both while the outer rows serve one each, so the two outer buses are drawn as mirror images
and every out feed sits on the row's axis with equal straps up and down. Each bus is fed at the row's centre.
The out nets change rows between the halves, so their straps meet in a pinwheel of Metal5 arms that crosses
nothing. TopMetal1 trunks run to in_p and in_n side by side on the north edge and out_p and out_n on the south
edge, with the terminations beside the pins.

``layout/resistance.py`` reads Magic's RC netlist and gives, for each pin and bit, the series resistance of the
wiring with the current shared by the fingers as their on-resistance shares it (each finger's own contact and
vias included), and that resistance as a share of the bit's on-resistance at tt. A share common to every bit only
scales the vm. In the redrawn vm in_n and out_n agree with in_p and out_p within 0.04 ohm. In the first drawing
in_n agreed with in_p, and out_n saw 3 to 14 ohm more than out_p.

.. list-table::
   :header-rows: 1

   * - Bit
     - in_p, first drawing
     - out_p straight / crossed, first drawing
     - in_p, redrawn
     - out_p straight / crossed, redrawn
   * - 5
     - 8.44 ohm (11.1%)
     - 22.3 / 27.7 ohm (29.4 / 36.6%)
     - 2.78 ohm (3.66%)
     - 2.22 / 2.22 ohm (2.93%)
   * - 4
     - 10.9 ohm (7.2%)
     - 24.2 / 28.7 ohm (15.9 / 18.9%)
     - 3.66 ohm (2.42%)
     - 2.98 / 2.98 ohm (1.96%)
   * - 3
     - 13.5 ohm (4.5%)
     - 25.9 / 29.9 ohm (8.5 / 9.9%)
     - 5.74 ohm (1.89%)
     - 4.72 / 4.72 ohm (1.56%)
   * - 2
     - 17.3 ohm (2.9%)
     - 28.4 / 32.2 ohm (4.7 / 5.3%)
     - 10.1 ohm (1.66%)
     - 8.19 / 8.19 ohm (1.35%)
   * - 1
     - 24.2 ohm (2.0%)
     - 32.9 / 36.5 ohm (2.7 / 3.0%)
     - 18.8 ohm (1.55%)
     - 15.0 / 15.0 ohm (1.24%)
   * - 0
     - 28.4 ohm (1.2%)
     - 76.2 / 39.9 ohm (3.1 / 1.6%)
     - 37.9 ohm (1.56%)
     - 29.4 / 31.4 ohm (1.21 / 1.30%)

Over every pin the share spreads 40.1 points from bit to bit in the first drawing and 2.1 points in the redrawn
one, and the straight and crossed switches of a bit differ by at most 7.9 points and 0.083 points. Bit 0's
outputs differ by 2 ohm because its straight unit sits on a centre contact and its crossed unit on an outer one,
which is 0.08% of that bit's on-resistance. The first drawing's figures come from ``signoff extract`` of the
drawing of commit 8752b9e with ``parasitics = "rc"``, the redrawn one's from ``make extracted`` on commit ffc8eec.

**RF wiring above the kit's current rating.** ``make currents`` drives +10 dBm of available power at 28 GHz into
port A and then into port B in each of the 64 states, and prints the worst RMS current of each vm pin, of the
termination behind it and of its switch array. A 0 V source in series with each pin gives the pin's current, and
the termination's is the rppd's admittance matrix, measured on replicas in the same run, applied to the voltages
of the termination's own nets. The analysis is linear, so every current is the small-signal one scaled to +10
dBm, which over-states it once the circuit compresses. The SG13G2 Process Specification rates Metal2 to Metal5 at
2 mA/um (0.6 mA under 0.3 um), TopMetal1 at 15 mA/um, a Via1 to Via4 cut at 0.4 mA and a TopVia1 at 1.4 mA
(section Maximum Current Densities, 11 years at 105 C). Each half row of a bus carries about half of its array's
current. ``make currents`` on commit f7a3a3b gave, worst over both vms, both pins of a pair and both ports:

.. list-table::
   :header-rows: 1

   * - RMS current, mA
     - tt
     - ss_hot
     - ff_hot
     - Carried by, and its rating
   * - vm input pin
     - 8.90
     - 8.42
     - 9.24
     - TopMetal1 trunk 1.64 um, 24.6 mA
   * - Input switch array
     - 4.48
     - 4.13
     - 4.47
     - Metal3 bus 1.3 um, 2.6 mA a half; feed of 30 Via3, 30 Via4 and 12 TopVia1 cuts, 12 mA
   * - Input termination
     - 6.48
     - 6.21
     - 6.94
     - see the next entry
   * - vm output pin
     - 8.49
     - 8.11
     - 8.61
     - TopMetal1 trunk 1.64 um, 24.6 mA
   * - Output switch array
     - 6.19
     - 6.25
     - 6.13
     - Metal2 buses, strap and Metal5 arms 1.8 um, 3.6 mA a half; strap stacks of 18 cuts a level, 7.2 mA
   * - Output termination
     - 4.28
     - 4.04
     - 4.48
     - see the next entry

The input pins carry most from port A and the output pins from port B. A unit's own contact and vias carry
1/63 of its array at full scale, well within one contact's 0.3 mA.

**Terminations above their current rating.** The rppd terminations of the first drawing (w 6 l 0.9 um at the
inputs, w 3 l 0.9 um at the outputs) were over their rating: the output bodies at 108% of the 1.2 mA per um of
width that the specification gives for rppd (section Rppd), and the head contacts at 111% and 162% of their
0.3 mA each, with the currents of the first drawing, which 25 ohm of vss wiring in series with each termination
held down. Behind low-resistance wiring the schematic gives 7.1 and 4.7 mA at ff_hot. They are now w 9.2 l 1.52
um and w 6.1 l 2.11 um, at 50.51 and 101.23 ohm against 50.59 and 101.02 ohm before (``signoff sim
signoff/vm.toml terminations --corner tt``, the kit's rppd alone). Magic's generator places 27 and 18 contacts in
each head, 88% and 86% of their rating at 7.1 and 4.7 mA, with the body at 64%. Each head has two rows of Via1
and 30 to 45 cuts on each level above, and Metal1 and Metal2 straps 6 to 9.6 um wide to a vss plate at each edge.
The wiring in series with a termination is now 2.2 ohm at the inputs and 4.0 ohm at the outputs (the same
bench, each pin to vss with every switch off, less its rppd). A second contact row in each head is not allowed
(rules Rppd.c and Rppd.d of the kit's DRC deck), so the heads grew in width.

**Node capacitance of the redrawn wiring.** The via stacks at every unit, the fingers of the outer rows and the
wide buses raised the wiring capacitance from 13.5 fF (in) and 15.3 fF (out) a node to 29 to 30 fF and 43 to
44 fF (``layout/wirecap.py`` on the extraction of commit ffc8eec). ``make vm-nodes`` reads 50.8 to 52.8 fF at the
inputs and 74.8 to 76.6 fF at the outputs, from code 0 to +63 at tt, against 37.5 to 38.9 fF and 45.6 to 47.5 fF
on the first drawing's capacitance-only extraction. Trials on the redrawn row measured worse: an in bus on Metal3
and Metal4 in parallel (about 6 fF more on in), a Metal1 line along each outer row with fingers every second to
eighth column (3 to 4 fF more on out), a Metal1 plate in place of the fingers (5 fF), short fingers with the in
bus moved up (5 fF on in). Climbing the centre row at every fourth column saved only 1.2 fF, with more resistance
in each unit. The hybrid and combiner were refitted for the new figures (see "End capacitors taken by the
redrawn vm").

**Gate wiring and settling after the redraw.** The new buses pushed the gate heads and tracks outward, and the
gate nets carried 7.4 to 7.8 fF (bit 5), 6.2 to 6.4 fF (bit 4) and 5.2 to 5.7 fF (bits 1 to 3), 2 fF a net above
the first drawing. The gates of bits 1 and 2 then settled 3.14 ns after an edge at ss_cold, past the tran bench's
3.0 ns window, so the bench gave no phase figure there (``signoff sim`` of tran at ss_cold on commit d7868fc). The
cross tracks now run on Metal4 between straight tracks on Metal2, because neighbouring tracks 1 um apart on one
metal coupled 50 aF per um, and the tracks are ordered 5, 4, 2, 1, 3 from the row outward, so that the 47 kohm
gates of bits 1 and 2 have the short stubs. The gates carry 6.2 to 6.9 fF (bit 5), 5.2 to 5.4 fF (bit 4), 5.4 to
5.7 fF (bit 3), 4.4 to 4.9 fF (bits 1 and 2) and 1.1 fF (bit 0), and settle in 2.88 ns at ss_cold, 2.11 deg of
worst phase error (``signoff sim`` of tran at ss_cold on commit 2680951). The code table chosen again on this view
(commit f7a3a3b) moved the gates' slowest settling at ss_cold back to 3.14 ns, and the CI run of commit 9653137
failed function_corners there for want of a figure. The tran words are now 4.0 ns apart, with each window 3.6 ns
after its edge; the gates settle in 3.16 ns at ss_cold, with 2.08 deg of worst phase error (``signoff sim`` of
tran at ss_cold on the sources committed after 9653137). The decoder is still timed by the flow at a 3.4 ns
clock; a 4.0 ns word rate only adds slack to it.

**Rule and match faults of the redraw.** The kit's DRC deck (``signoff run signoff/vm.toml --only drc``) found
Metal1 pads under the minimum area (M1.d), the inner bits more than 20 um from a substrate tap (LU.b, a tap now sits
in the centre gap), Via1 cuts of the straps merged with the rppd generator's own (V1.a), via arrays of two pitches
overlapping (V1.b), TopMetal1 pads under 1.64 um and trunks 1.3 um apart (TM1.a, TM1.b), and a head's via stack
0.14 um from an rhigh landing (M2.b, M3.b). ``signoff extract`` found the in feeds without Via4 (56 nets against
54), and the first Metal4 gate tracks joined by head position, which alternates between the halves (56
transistors against 36). Magic drew an rppd of l 1.385 um as 1.39 um, so the terminations take drawable lengths.

**A view of the RC extraction that the benches can afford.** Magic's RC netlist keeps each of the 294 fingers
with its own contact, and sparam took 296 s at tt on it, tran 629 s at ss_cold, and p1db at ss_hot did not finish
its first ramp in 30 minutes (runs on the first drawing, commit 183538e). ``layout/reduce.py`` joins the pieces
of like fingers (one gate net, the same model and sizes) whose drains and sources lie within 2 ohm of each other
in resistance from their net's own node and whose gates and bodies lie within 100 ohm of each other, so the
fingers of a bit sit behind their contacts in parallel, and the fingers that then share every node become one
device of m fingers. It also joins the wiring nodes of an RF net or vss within 0.05 ohm of each other and of any
other net within 100 ohm. Every capacitor moves with its node, and all of Magic's capacitance is kept. On the
redrawn vm the 294 fingers become 62 devices, 1617 wiring resistors 533 and 2190 capacitors 1377.

A first form of the script projected the wiring onto the weighted mean of each merged device's pieces. The
straight and crossed fingers of a unit share their in piece, so two projections could hold the same pieces, the
reduced network went singular, and bit 2's transmission fell to a third: the viewcheck bench read 7.4 deg of RMS
phase difference and 3.8 dB of gain difference against Magic's netlist at tt (on the drawing of commit d4ac283).
Joining nodes has no such case. The kit draws the width and length mismatch of an instance once, so a merged
device of m fingers varies in width and length as one finger would, where separate fingers average out, and the
mismatch bench reads pessimistic for that reason.

The viewcheck bench holds the view to Magic's full RC netlist at tt over the 64 states, with rows of its own. It
read 0.014 deg of RMS phase difference, 0.027 dB of gain difference in the worst state, and 0.018 dB on the worst
S11 and S22 (``signoff sim`` on the sources of commit 2680951). Sparse 1.3 spends most of each Newton iteration
factoring the vm's wiring, so p1db now runs with KLU like the other transient decks: one 0.4 ns slice of its
ramp took 16.3 s with Sparse and 6.6 s with KLU. KLU had failed on the projected view, whose negative branches
made it singular, and on a view that joined vss nodes within 1 ohm (a node left floating). On the sources of
commit 2680951 sparam took 45 s at tt, tran 430 s at ss_cold and p1db 663 s at ss_hot, against 25 s, 415 s
and 633 s on the capacitance-only view.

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
round a 140 um die and placement adds buffers. At the 3.4 ns clock that the flow times
it still leaves 1.28 ns of slack (``make flow`` on the sources of commit 02e2523); the transient benches now
clock the decoder every 4.0 ns (see "Gate wiring and settling after the redraw").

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
corners, a worst cost of 0.515 against 0.53 for the table it replaced, with the same mean gains. On the redrawn vm, with
its wiring's resistance and the refitted hybrid and combiner, ``make code-table`` on the sources of commit ffc8eec
installed a table that verifies at 0.48 to 1.61 degrees and 0.08 to 0.19 dB RMS, a worst cost of 0.514, with
mean gains of -15.8 to -17.9 dB.

Multi-state inter-stage matching
--------------------------------

**Port impedance that followed the code.** The decoder enabled each magnitude bit in its straight or its crossed
pair, never both, so a vm's port impedance followed the magnitude of its code: 27.9 - j8.4 ohm a side at code 63
and 41.8 - j20.6 ohm at code 0 on the I vm's inputs, between the impedances around it in the core (``signoff
sim`` of vmpairs at tt on the sources after commit 0794714, with the terminations of 50 and 100 ohm). In a
cardinal state one vm sat at code 0, and the hybrid saw different loads on i and q. The table now codes each
vm's straight and crossed magnitudes apart (24 bits a state). A bit with both pairs on carries equal and opposite
currents to the outputs, so it loads the ports and transmits nothing. ``benches/vmpairs.py`` simulates the vm
alone with every switch off and with each pair on alone, superposes them into all 4096 pairs, and terminates
each with the impedances that the core presents around the I vm. ``make code-table`` then takes, for each net
code, the pair whose input and output impedance lie closest to full scale's at its worst corner, and sweeps the
core through those pairs. On the same vm the best pair of every net code lay within a reflection of 0.027 of
full scale at tt, where net 0 on one pair reflected 0.26.

**Pad trials.** The vm and its terminations form a pi pad (shunt termination, series on-resistance, shunt
termination). Before anything was redrawn, the terminations were changed in the view of the drawn vm and in
its schematic alike, the code table was chosen at tt and ss_hot, and sparam ran at both and p1db at ss_hot in
copies of the project that were not kept. The first trials sized their sections at 28 GHz alone, with the hybrid
and combiner left as they were; the second (B2, C2) fitted the hybrid, combiner and sections together over the
band as ``make refit`` now does. C and C2 doubled every switch's fingers in the view and the schematic, which
keeps the drawn wiring, so its share of the on-resistance doubles. P1dB is the least of states 0, 16 and 8 from
each port, the bench's states before the compression scan; where the bench's 20 minutes ran out first, the
states that finished are named. The ramps of B2 were finished by ngspice on the same deck outside signoff.

.. list-table::
   :header-rows: 1

   * - Trial
     - Zv, terminations
     - Mean gain tt, ss_hot
     - S11, S22 worst
     - Phase RMS, band
     - P1dB from A, from B
   * - A
     - 50 ohm, 147 ohm, sections at 28 GHz
     - -14.2, -15.2 dB
     - -16.5, -9.3 dB
     - 0.37, 2.17 deg
     - +10.4, +11.2 dBm (from B, state 0 only)
   * - B
     - 100 ohm, 538 ohm, sections at 28 GHz
     - -11.6, -12.3 dB
     - -12.8, -6.7 dB
     - 0.55, 3.10 deg
     - +8.8, +9.9 dBm (from B, state 0 only)
   * - B2
     - 100 ohm, 538 ohm, fitted over the band
     - -10.7, -11.6 dB
     - -22.7, -11.4 dB
     - 0.48, 2.39 deg
     - +9.5, +8.9 dBm
   * - C
     - 25 ohm, 73 ohm, twice the width, sections at 28 GHz
     - -17.0, -17.9 dB
     - -14.5, -2.6 dB
     - 0.45, 2.10 deg
     - no figure, time step too small
   * - C2
     - 25 ohm, 73 ohm, twice the width, fitted over the band
     - -14.5, -15.7 dB
     - -19.4, -16.5 dB
     - 0.54, 1.54 deg
     - +13.7, +14.4 dBm (from B, state 0 only)

The gain grows with the node level and the P1dB falls with it, as the resistive estimates of the plan said, and
twice the switch width buys about 4 dB of compression at the same loss. Zv = 50 ohm with today's switch row holds
every binding row and reaches the gain, match and band aims. Twice the width reaches the P1dB aim with 0.2 dB less
gain than the aim, but it doubles the output node capacitance (106 fF a side against 76 fF), which only sections
with 150 to 180 fF of shunt capacitor absorb, and it doubles the current in the RF wiring, which would need the
switch row, its buses and its straps drawn again. The terminations were redrawn for Zv = 50 ohm, at 140 ohm
from each pin to vss, wiring included, a little under the 147 ohm of the pad formula because the wiring adds
to the switches' on-resistance.

**Terminations of the pad.** The four terminations were drawn again as 140 ohm from each pin to vss, rppd
w 5.4 um with l 2.59 um at the inputs and 2.56 um at the outputs, beside their pins as before. Magic's generator
puts 16 contacts in each head at w 5.4 um (14 at w 5.0 um), so each head is rated 4.8 mA and the body 6.48 mA.
``signoff sim signoff/vm.toml terminations --corner tt`` reads 140.04 ohm at in_p and in_n and 139.91 ohm at
out_p and out_n, of which 4.3 and 5.6 ohm are wiring.

**Input buses over their rating as a pad.** With the pad, more of each input pin's current goes into its switch
array and less into its termination. ``make currents`` on the 140 ohm terminations read 5.41 mA RMS in an input
array at ff_hot from port A, 2.7 mA in each half of its 1.3 um Metal3 bus, which the kit rates at 2.6 mA. Both
input buses are now 1.5 um wide (3.0 mA a half), with a shoulder at the notch round the output strap's via
stack, where the two runs of the bus had overlapped by only 0.8 um. ``make currents`` on the sources of commit
fc99a8a gave, worst over both vms, both pins of a pair and both ports:

.. list-table::
   :header-rows: 1

   * - RMS current, mA
     - tt
     - ss_hot
     - ff_hot
     - Carried by, and its rating
   * - vm input pin
     - 7.40
     - 7.06
     - 7.70
     - TopMetal1 trunk 1.64 um, 24.6 mA
   * - Input switch array
     - 5.34
     - 5.14
     - 5.45
     - Metal3 bus 1.5 um, 3.0 mA a half; feed of 30 Via3, 30 Via4 and 12 TopVia1 cuts, 12 mA
   * - Input termination
     - 2.48
     - 2.51
     - 2.68
     - rppd w 5.4 um, 6.48 mA; 16 head contacts, 4.8 mA
   * - vm output pin
     - 8.11
     - 7.87
     - 8.17
     - TopMetal1 trunk 1.64 um, 24.6 mA
   * - Output switch array
     - 6.30
     - 6.26
     - 6.22
     - Metal2 buses, strap and Metal5 arms 1.8 um, 3.6 mA a half; strap stacks of 18 cuts a level, 7.2 mA
   * - Output termination
     - 2.45
     - 2.51
     - 2.61
     - rppd w 5.4 um, 6.48 mA; 16 head contacts, 4.8 mA

**Node capacitance of the pad.** ``make vm-nodes`` reads 52.96 fF at the inputs and 77.14 fF at the outputs at
code 0, and 50.75 and 75.13 fF at code +63, at tt, on the vm with its wider input buses; the smaller rppds took
about 1 fF off each node and the wider buses put about 1.2 fF back on the inputs. ``layout/wirecap.py`` gives
28.5 and 29.7 fF of wiring on in_p and in_n and 44.9 and 43.3 fF on out_p and out_n. ``layout/resistance.py``
gives a largest wiring share of 3.54% of a bit's on-resistance and 0.034 ohm between the pins of a pair.

**Sections sized at one frequency cost the band.** In trial A the sections took the hybrid and combiner as they
were and matched the vm at 28 GHz alone, with 52 and 76 fF at their outer ends and 249 and 279 pH in series. S22
fell to -9.3 dB at 32 GHz, because each section added about 50 degrees of lowpass line in front of the combiner's
quarter-wave arm. ``make refit`` now fits the hybrid with its input section, and the combiner with its output
section, over 26 to 32 GHz in a nodal model that holds the vm as a port of its full-scale resistance beside its
node capacitance, measured by vmpairs in the core. At Zv = 50 ohm the fit leaves no drawn shunt capacitor in
either section and takes each series arm down to the 60 pH that it keeps for the line joining two blocks, so the
hybrid and the combiner absorb the vm node again and the sections shape the band. The combiner's output match
then reaches -18.6 dB or better over the band in the fit.

**Combiner arm too short for a 2:1 step-down.** In trial C the sections stepped 50 ohm down to 25 ohm, and an L
section from 50 ohm to 25 ohm needs about 114 fF at its 50 ohm end. The combiner's lumped quarter-wave arm holds
only about 76 fF at each end, and its refit for 114 fF lost the match: S22 read -2.6 dB. The band fit of C2
gave the sections 148 to 183 fF at their outer ends and shortened the arms, and S22 read -16.5 dB. The transient
of trial C stopped with a time step too small under KLU.

**Refit model with two nodes of one name.** The first band fit of the combiner reported 0.01 dB of loss with a
4.5 ohm loss resistor in each arm. The section's middle node was named m plus its port (ma, mb), the names of
the combiner arm's own middle nodes, so the nodal model joined them. The section's nodes are now s plus the
port, and a test checks a section's shunt and loss elements.

**Twice the combiner's out end in the trials.** The script that typed the fitted values into the trial copies
gave each of the combiner's two out-end capacitors the fitted total, and the first run of trials A2 and B2 read
S22 of -3.3 and -3.6 dB. Each capacitor takes half of the out end, as ``wcomb`` draws it, and the trials were run
again.

**Band error of the hybrid.** The first band fit minimised the sum of squares of the i to q ratio's drift from
28 GHz, and the matched core read 1.88 to 2.76 deg of RMS phase error across the band, 2.76 deg at ss_cold
(``signoff sim`` of sparam at the five corners on the table chosen for it). The drift grew faster toward 32 GHz
than toward 26 GHz. The fit now takes the tenth power of the drift, which lowers its worst frequency: the
coupling fell from 0.800 to 0.710, the hybrid's loss rose by 0.24 dB, and the band error fell to 1.21 to 1.60 deg
(``signoff sim`` of sparam at the five corners on the sources of commit 55ccbb8).

**IM3 against amplitude at ss_cold with the pad.** With the 140 ohm terminations the im3 bench read an
amplitude slope of 0.8996 of the model's at ss_cold, under its 0.9 limit, and 0.90 to 0.98 elsewhere
(``signoff sim`` of im3 at the five corners). Between the bench's 50 ohm ports the lighter terminations load
each node to 37 ohm where the 50 ohm ones loaded it to 25 ohm, so the same tones swing the nodes 3.4 dB harder,
and at -4 dBm the IM3 slope had flattened to 1.73 dB a dB. The tones now sit 3 dB lower, at -15, -11 and -7
dBm, and the same run reads 0.94 to 0.98 against amplitude and 0.41 to 0.76 against overdrive.

**KLU on the matched core.** The p1db ramp stopped with a time step too small at 0.17 ns in its first state
under KLU, on the core with the sections and the 140 and 147 ohm terminations. Sparse 1.3 runs it, 0.5 ns of
ramp in 18 s on an idle core, and trapezoidal integration under KLU ran it in 8.8 minutes. p1db now runs without
KLU, with its two ports side by side, one ngspice each.

**Compression of the matched core.** ``make p1db-scan`` drives every state at +10 dBm from each port at ss_hot
for sixteen carrier periods and compares the gain over the last four with the small-signal gain. On the sources
of commit af27b50 (``doc/p1db_scan.txt``) the states compress by 0.85 to 1.13 dB from port A and by 0.99 to 1.33 dB
from port B. The worst are states 52, 51 and 55 from both ports, where the Q vm carries a net code of -43 to -59 on its
crossed pairs and the I vm a pair with some bits on in both its straight and its crossed half. The p1db bench ramps the worst
state of each port, because a ramp at ss_hot took 6 minutes with the machine loaded and two a port ran past
the bench's 20 minutes.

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
``signoff sim`` (build/crossings/summary.md), on the sources of commits 09fe097, 28ef904 and f7a3a3b and, on the
matched core with its 140 ohm terminations, wider input buses, fitted hybrid, combiner and sections and the
constant-impedance table, on those of commit af27b50. Every binding row held each time, so no block needed
mending and no row was added. The last run gave:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Phase RMS
     - Gain RMS
     - Mean gain
     - S11, S22 worst
     - Band phase RMS
     - vm order errors
   * - ss MOS, -40 C, 1.32 V, bcs passives
     - 0.39 deg
     - 0.13 dB
     - -13.6 dB
     - -21.9, -17.3 dB
     - 1.30 deg
     - 0
   * - ff MOS, 85 C, 1.08 V, wcs passives
     - 0.50 deg
     - 0.11 dB
     - -14.3 dB
     - -19.5, -14.6 dB
     - 1.55 deg
     - 0
   * - tt MOS, 27 C, 1.2 V, wcs passives
     - 0.70 deg
     - 0.13 dB
     - -13.6 dB
     - -19.6, -15.8 dB
     - 1.76 deg
     - 0
   * - tt MOS, 27 C, 1.2 V, bcs passives
     - 0.39 deg
     - 0.12 dB
     - -14.1 dB
     - -22.1, -16.9 dB
     - 1.21 deg
     - 0

The decoder's crossing (ss MOS, -40 C, 1.08 V, bcs passives) gave a worst tran phase error of 0.37 degrees with
every enable at its table level, and gate_settle_ns of 2.07 ns. The stretch row on the RMS phase error across the
band, which the earlier run missed at two crossings (2.78 and 2.66 degrees), is met at all four, because the
hybrid and its section are now fitted for the least drift of the i to q ratio across the band. The table is chosen
at the five corners, where process and passives move together, so a crossing that splits them sees up to 1.6
times the tt phase error.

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
cell type was slower cold. KLU brought it to 44 s, so the transient decks select it (``.option klu``). On the RC view of the
vm the sparam, im3 and vmcodes decks select it too, because Sparse 1.3 spends most of each solve ordering that
netlist, with the same figures. The wiring bench, which reads only logic levels, runs with a 100 ps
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

**CI over its time on the view with resistance.** The first ``.ci/run`` with every bench on the RC view of the
redrawn vm (commit 401cfd2, on a clean clone) passed in 31 min 12 s, over the 30 minutes that CI aims at: 1128 s
for the rows of signoff/phovec.toml, 524 s for its faults and about 170 s for signoff/vm.toml. The wiring bench
was the longest run in both parts. It started 10 minutes into the rows, behind every earlier bench, and took
8.5 minutes, and two of the faults run it. Its iterations are spent evaluating the decoder's PSP devices (397 of
460 s of matrix load at tt), so neither tolerances nor the solver shorten it much: trapezoidal integration saved
9%, looser absolute tolerances nothing. The bench now runs words 0 to 31 and 32 to 63 as two ngspice runs side by
side, with phase_5 held in each, and the two take 4.1 minutes together at tt (``signoff sim`` of wiring on the
sources of commit 145479e). The bit-5 layout fault is judged by phase_rms, whose sparam runs take under a minute, in place
of the 8-minute tran at tt, and vmcodes selects KLU (106 s against 125 s at tt). The ``.ci/run`` of commit 145479e on a clean clone then
passed in 26 min 50 s: 1147 s for the rows, 220 s for the faults and about 145 s for signoff/vm.toml. Its p1db
runs took up to 795 s, against 620 s for the same deck in the run of commit 401cfd2, so the rows took as long as
before although the wiring bench ended 4 minutes sooner. A whole run varies by a few minutes with the machine's
load: the ``.ci/run`` of commit a0da3e3 took 27 min 55 s, with 1123 s for the rows and 300 s for the faults.

**CI over its time on the matched core.** The first ``.ci/run`` on the matched core (commit 02d980c, on a clean
clone) passed in 32 min 45 s: 1398 s for the rows of signoff/phovec.toml, 334 s for its faults and about 150 s
for signoff/vm.toml. signoff runs eight benches at a time in the order of the rows, and p1db ran its two ports
side by side, so five p1db runs held ten ngspice for 12 minutes on eight cores, and the tran runs at ff_cold and
ff_hot, which waited for their slots behind them, ended the rows 23 minutes in. The faults waited on the two
wiring faults, 5.3 minutes each. p1db now runs its ports one after the other in one slot, and ramps from -10 to
+18 dBm at 0.35 dB a carrier period in place of -10 to +20 dBm at 0.25 dB, which took one corner from 11 to 8
minutes on an idle machine and reads 0.03 to 0.08 dB more P1dB at ss_hot and ff_cold (``signoff sim`` of p1db on
the sources of commit 02d980c with each ramp). A ramp with a 2 ps in place of a 1 ps largest step took as long.
The wiring bench runs its words in four quarters side by side, with phase_5 and phase_4 held in each, in 2.8
minutes at tt against 5.3. The next ``.ci/run`` (commit c8a0731) ended its rows in 1275 s, where the tran runs
at ff_cold and ff_hot again ended them, and its flow bench, which started beside those runs, passed its 8
minutes (250 s alone), so the run failed for want of the flow's figures. The flow now has 15 minutes, and the
tran bench loads its words every 3.6 ns with each window 3.2 ns after its edge, because the gates of the
constant-impedance table settle within 2.97 ns at ss_cold against 3.16 ns before; a tenth of the transient is
saved.
