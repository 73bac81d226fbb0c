Design review
=============

The plan was reviewed before any design work against the requirements alone, by reviewers who had no part in
it. They worked concrete cases through it and reported only faults that they could show. A second reading of
the plan and the specification added the case R-12, a review of the first circuit added R-13 to R-19, a
reading of the finished IP against its datasheet added R-20, and an extraction of the drawn vm with its wire
resistance added R-21 to R-23. The
table gives each failing case, its severity, the fix or the reason for none, and the test or run that covers it,
with what that run has shown so far. Runs named
``signoff sim`` were made with ``signoff sim signoff/phovec.toml BENCH --corner CORNER``. "The CI run of commit
07fd1e7" is ``.ci/run`` on a clean clone of that commit, with the extracted vm (capacitance only) in both paths
of every bench of signoff/phovec.toml, and "the CI run of commit 145479e" the same on the redrawn vm, whose
view carries the wiring resistance, as does the CI run of commit 401cfd2, which gave the same figures. Figures from runs of commit 64c7704 or earlier come from the schematic,
before the vm was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - DR-1
     - One gate resistor per pair puts the shared gate at the differential virtual ground, so an off switch
       sees the whole node swing as Vgs and on-switch channel charge loads the RF nodes.
     - high
     - One rhigh per switch, 24 in each vm.
     - AC run of bit 5 at 28 GHz and ff_hot, from a deck of the vm alone at code +63 made while sizing it and not
       kept in the project (with the first gate resistors of bits 0 and 1): the gate follows 0.74 of the channel swing
       of an on switch and 0.55 of an off switch with the gate-wire estimate, 0.98 and 0.86 without it. p1db
       at ff_hot and ss_cold and im3 overdrive slope: in the CI run of commit 145479e, p1db_in from port A is +9.0 dBm at ss_hot,
       +9.4 dBm at ss_cold and +13.9 dBm at ff_hot (met), and from port B 2.3 to 2.7 dB less (R-20); im3_slope_overdrive is 0.34 to 0.71 of the model's (missed,
       pending, R-13 and R-14).
   * - DR-2
     - In the near-diagonal states S22 is one vm's whole reflection, -7.4 dB at 32 GHz with the first sizing.
     - high
     - Full-scale conductance near 1.6/50 S (1.30/50 S as built), input and output terminations sized apart
       (50 and 100 ohm), wcomb centred near 30 GHz, vm capacitance absorbed.
     - ``signoff sim`` sparam at ff_cold and ss_hot before the table was frozen: S22 -16.8 dB and -12.4 dB, S11
       -16.4 dB and -15.3 dB. s22_worst at every corner: -10.7 dB worst, at ss_hot, in the CI run of commit 145479e (met).
   * - DR-3
     - The node capacitance limit and the vm loss budget cannot both hold, and node capacitance rose with code.
     - high
     - Unit switch 0.3 um wide, vm loss budgeted at 10 dB, loss chain at 17.5 dB typical.
     - AC run of the vm node capacitance at tt with the far port shorted, from a sizing deck of the vm alone
       not kept in the project: 31.7 fF at code 0, 34.4 fF at code
       63. vm loss 9.4 dB at full scale, tt. On the redrawn vm the node is 50.8 to 52.8 fF (in) and 74.8 to 76.6 fF (out) in differential drive (``make
       vm-nodes``, R-15 and R-21). il_mean, s11_worst and s22_worst at every corner: -17.9 dB, -14.7 dB and -10.7 dB
       at their worst corners, in the CI run of commit 145479e (met).
   * - DR-4
     - A table fitted at tt drifts with Ron at the other corners, 2.6 to 3.8 degrees RMS at ff_cold by
       estimate.
     - medium
     - Table chosen over all five corners (minimax) with the generator's five-corner record.
     - ``make code-table`` on the extracted core chooses the table over the five corners, and
       ``rtl/code_table_corners.txt`` is its record. phase_rms at every corner: 0.48 to 1.60 degrees, worst at
       ss_hot, in the CI run of commit 145479e (met), against 0.35 to 1.72 with the table chosen at tt on the schematic.
   * - DR-5
     - The tran bench and p1db on the extracted core would push the whole run over the CI time.
     - medium-high
     - p1db in the worst states only, the carrier on only in the measurement windows, minutes from measured
       runs.
     - Measured time of each bench and of the whole run, in the README (R-18).
   * - DR-6
     - Words that are multiples of 8 leave the low phase bits at zero, so a swapped low bit passes.
     - medium
     - tran prints its figure only when every settled enable equals the table; the words changed again for
       R-12.
     - function_typical and function_corners: 0.79 degrees at tt and 2.80 degrees worst, at ss_hot, in the CI run of commit 145479e (met).
   * - DR-7
     - Circuit faults planted in schematics vanish once the extracted vm replaces the schematic.
     - medium
     - A circuit fault lives in the source that the benches simulate, and moves into the layout script.
     - The fault of bit 5 patches ``xschem/vm.sch`` and ``layout/vm.tcl`` alike, so LVS matches and the
       extraction carries it: caught by phase_rms (72.5 degrees at ss_hot, 69.4 to 72.5 over the five corners) in the CI run of commit 145479e.
   * - DR-8
     - The drawn vm's configuration has no locked limits file.
     - medium
     - ``signoff/vm.limits.toml`` is locked before any drawing starts.
     - The lock check of signoff/vm.toml passed in the CI run of commit 145479e.
   * - DR-9
     - The decoder and its testbench read the same table, so a table error cannot fail the testbench.
     - medium-low
     - The testbench checks properties that do not come from the table, and the fault is planted in the table.
     - The decoder bench (``tb/run.py``) checks signs by quadrant, the larger of |I| and |Q| and monotonic codes
       within each quadrant, on the RTL and the synthesised netlist. The fault table_quadrant_exchanged
       (words 16 to 31 with I and Q exchanged, ``tests/faults/table_quadrant_exchanged.patch``) gave 154
       failures, none from the table comparison, on the sources of commit c9835fb (``tb/run.py`` on a patched
       copy after ``make decoder``). The first run of these checks found three steps of the table itself
       that broke the monotonic rule, and the code search was changed (design notes, "Code table").
   * - DR-10
     - Rising and falling gates cross threshold at different times, so old and new enables overlap during a
       word change.
     - low
     - Claim dropped. tran measures from 3.6 ns after each clock edge, after the drawn vm's gates settle (R-16).
     - tran at every corner, with gate_settle_ns printed. Word-change plot of the I vm gates in
       ``doc/plots/word_change.png``: function_corners met in the CI run of commit 145479e.
   * - DR-11
     - A gate resistor sized at tt falls to 6.6 times the gate reactance at ff_hot.
     - medium
     - Sized for ten times the gate reactance at 26 GHz at ff_hot (10.5 to 11.5 times for bits 2 to 5). Bits 0
       and 1 take bit 2's resistor, 3 and 6 times, because a longer rhigh loads its gate with more capacitance
       than the gate has (design notes).
     - p1db and im3 at ff_hot: p1db_in +13.9 dBm from port A and +11.6 dBm from port B (R-20) at ff_hot, met; im3 amplitude slope 0.97 and overdrive slope
       0.69 of the model's at ff_hot, in the CI run of commit 145479e.
   * - R-12
     - The eight tran words 0, 9, 18 to 63 all have phase[5:3] equal to phase[2:0], so phase bits swapped
       between the decoder and the top level still decode every word right, and no row sees it.
     - medium
     - tran words 0, 11, 22, 29, 39, 44, 49 and 58, and the wiring bench, which loads all 64 words through the
       decoder at tt and compares every driver output inside both vms with the table (row wiring_all_words of
       the project's own, read at the drivers since R-19).
     - wiring_all_words: 0 outputs differ from the table over all 64 words, in the CI run of commit 145479e (met). The
       planted fault that swaps phase[5:3] with phase[2:0] in ``spice/phovec.spice`` fails this row there (528).
   * - R-13
     - The im3 post took the overdrive from a constant-current threshold (0.452 V at tt), while the model's
       Ron = 1 / (beta Vov) holds for the linear-extrapolated one, so the printed slope flattered the transistor.
     - medium
     - Vov from the extrapolated threshold of a Ron sweep of one 0.3 um switch finger at the same corner, in the
       im3 deck. Both thresholds are printed.
     - im3 at every corner in the CI run of commit 145479e: thresholds 0.558 V (tt) and 0.673 V (ss_cold) against 0.452 and
       0.550 V, overdrive slope 0.34 to 0.71 of the model's (0.50 to 0.81 with the old threshold).
   * - R-14
     - Transistor IM3 falls 1.5 to 2.3 dB per dB of overdrive against the model's 3, least at ss_cold, by a
       mechanism not traced.
     - medium
     - Two more recorded attempts (design notes). Attempt 2 separated the mechanisms: velocity saturation at
       0.13 um, and the divider around the vm, in which the model's own square-law switch reads only 0.61 to
       0.71. Attempt 3 measured a 0.4 um unit and 0.26 um switches, best 0.79 and 0.78, and the vm was not
       changed.
     - ``make im3-study`` at tt, ss_cold and ff_cold, on the schematic. The row stays unmet with its best figure
       (0.71 at ff_cold in the CI run of commit 145479e) and the three attempts named on ``signoff/pending``.
   * - R-15
     - The hybrid kept 2 fF of drawn end capacitor, so a drawn vm with more node capacitance would drive it
       negative and move the quadrature and match.
     - high
     - Node capacitance measured on the extraction (``make vm-nodes``): 37.5 to 38.9 fF (in) and 45.6 to
       47.5 fF (out). The hybrid's i and q capacitors are gone and its lines fitted again for 38.2 fF, and the
       combiner's end capacitors are set from 46.5 fF. The redrawn RF wiring of R-21 raised the node to 50.8 to
       52.8 fF (in) and 74.8 to 76.6 fF (out), and the hybrid's lines and end capacitors and the combiner were
       fitted again for it (``make refit``, design notes).
     - sparam at every corner in the CI run of commit 145479e: phase_rms 0.48 to 1.60 degrees, S11 -14.7 dB and S22 -10.7 dB
       at worst (met).
   * - R-16
     - Longer drawn gate lines would slow the gates past the tran windows, so a window could measure a moving
       gate.
     - medium
     - Bit 4 and 5 gate tracks span only the smaller bits' blocks (5.5 fF on bit 5). The tran post prints
       gate_settle_ns and withholds its figure while a gate is still moving, and the words are 4.0 ns apart, with
       the windows 3.6 ns after each edge. Bits 0 and 1 take bit 2's driver.
     - gate_settle_ns in the CI run of commit 145479e: 2.20 ns at tt, 3.16 ns at ss_cold, 2.59 ns at ss_hot, 1.84 and 1.50 ns
       at the fast corners, all before the windows. Switching time from load to a settled phase in the
       datasheet.
   * - R-17
     - p and n wiring that differ in the drawn vm would convert part of the signal to common mode and add a
       state-dependent phase error.
     - medium
     - The n half of the row is the p half turned 180 degrees about the centre, so every differential path sees
       the same wiring. The extracted p and n node capacitances differ by 0.15 fF at most.
     - sparam at every corner and mismatch at tt on the extraction, in the CI run of commit 145479e: phase_rms 1.60 degrees
       worst, mismatch 0.60 degrees worst over 16 samples (met). Mode conversion in R-23.
   * - R-18
     - Two extracted vms multiply the nodes of every bench and could take the whole CI past its time.
     - medium
     - Capacitance only, and the unit switches of each bit merged into one device (294 MOS devices to 49),
       which signoff checks against the schematic and Magic's capacitance.
     - The CI run of commit 07fd1e7 took 1269 s on 8 cores (99 CPU minutes), with the model, decoder and flow
       benches and five faults, and the slowest runs tran (415 s) and wiring at tt (353 s). With p1db ramping
       both ports (R-20), the CI run of commit dfa37e8 took 1555 s (128 CPU minutes), and p1db became the slowest
       run (633 s at ss_hot). On the view with resistance (R-21) the reduced RC netlist keeps 62 devices and 533
       wiring resistors of Magic's 294 fingers and 1617 resistors, the wiring bench runs its two halves of the
       words side by side, and the CI run of commit 145479e took 1610 s on 8 cores (151 CPU minutes). Times of each bench in the README.
   * - R-19
     - Two enable wires exchanged between the core's pins and one vm pass every row, because the wiring bench and
       the tran enable check read the enables at the core's pins.
     - high
     - The wiring bench reads the output of every gate driver inside both vms, 1.0 ns after each clock edge,
       over all 64 words. A planted patch exchanges i_straight_n[3] and i_straight_n[2] at the I vm in
       ``spice/phovec_core.spice``.
     - wiring_all_words: 0 in the CI run of commit 145479e (met), and the planted patch failed it (24) in the
       faults check of the same run.
   * - R-20
     - The datasheet offers either port as the input of the reciprocal cell, but the p1db bench drove port A
       alone. From port B every state compresses 2.5 to 3.0 dB earlier, because the vm's output nodes carry
       100 ohm terminations against 50 ohm at its inputs and swing more for the same power.
     - medium
     - The p1db bench ramps each state from port A and then from port B and takes the worst. The datasheet asks
       you to connect the direction of higher power to port A. The sparam post prints the reciprocity error.
     - p1db at every corner, ``signoff sim`` on commit 40cae6d: +6.2 dBm at ss_hot to +12.2 dBm at ff_cold,
       state 8 from port B (met), against +8.9 to +15.0 dBm from port A. On the view with resistance, in the CI
       run of commit 145479e: +6.6 dBm at ss_hot to +12.7 dBm at ff_cold from port B, +9.0 to +15.1 dBm from
       port A, and reciprocity_error_max 2.0e-5 at tt and 3.4e-5 at worst, at ss_hot.
   * - R-21
     - The RF spines of the first drawing were 0.16 um of Metal1 and 0.2 um of Metal2 along the 51 um row, fed
       from its ends, and the benches simulated an extraction with capacitance only. Extracted with its
       resistance, the wiring in series with bit 5 was 8.4 ohm on the inputs and 22 to 32 ohm on the outputs,
       11 to 42% of the bit's on-resistance against 1.2 to 3.7% for bit 0, and on the outputs the crossed
       switches of a bit saw more wiring than the straight ones. phase_rms read 7.1 to 7.8 deg at the five
       corners.
     - high
     - Every unit climbs at its own contact to a bus of its row (Metal3 on the inputs, TopMetal1 and Metal2 on
       the outputs), each bus fed at the row's centre, with the outer out buses drawn as mirror images so that
       the straight and crossed switches of a bit see the same wiring. Every bench of signoff/phovec.toml
       simulates a view of Magic's RC extraction (``layout/reduce.py``), held to the full RC netlist by the
       viewcheck rows, and the code table, the hybrid and the combiner were chosen again on it.
       ``layout/resistance.py`` prints the wiring resistance from each pin to each bit, straight and crossed.
     - Wiring resistance on the extraction of commit ffc8eec: at most 3.66% of a bit's on-resistance
       (bit 5 on in_p, 2.78 ohm), 2.1 points from bit to bit, straight and crossed within 0.083 points
       (design notes). sparam at every corner in the CI run of commit 145479e: phase_rms 0.48 to 1.60 deg,
       gain_rms 0.08 to 0.19 dB, il_mean -15.8 to -17.9 dB, S11 -14.7 dB and S22 -10.7 dB at worst (met).
       viewcheck in the same run: 0.014 deg, 0.028 dB, 0.018 dB and 0.019 dB against Magic's full RC
       netlist (met).
   * - R-22
     - At +5 dBm the spines and termination straps of the first drawing carried three to six times the kit's
       current rating, and more at +10 dBm.
     - high
     - ``make currents`` prints the RMS current of each vm pin, switch array and termination at +10 dBm from
       either port in every state. The trunks, buses, straps and via arrays were sized for its worst figure at
       tt and the hot corners, and the terminations were redrawn (w 9.2 l 1.52 um and w 6.1 l 2.11 um) for the
       rppd's own body and head-contact ratings.
     - ``make currents`` on commit f7a3a3b: at most 9.24 mA at a pin (TopMetal1 1.64 um, rated 24.6 mA), 6.25 mA
       in an output array (3.1 mA a half on 1.8 um buses, rated 3.6 mA), 4.48 mA in an input array (2.2 mA a
       half on 1.3 um of Metal3, rated 2.6 mA) and 6.94 mA in an input termination (88% of its head contacts). Widths and via
       counts in the design notes.
   * - R-23
     - in_p and out_n sat at the left end of the vm and in_n and out_p at the right, 58 um apart, so the hybrid
       and the combiner would reach one pin of each pair through about 60 um of line that the other does not
       have.
     - medium
     - in_p and in_n side by side on the north edge, which faces the hybrid, and out_p and out_n on the south
       edge, which faces the combiner, each pair on mirrored TopMetal1 trunks, so every pin sees the same path
       to its units.
     - LVS of signoff/vm.toml and the layout plot. In the redrawn vm in_n and out_n agree with in_p and out_p
       within 0.04 ohm to every bit (``layout/resistance.py``). Mode conversion, the worst common-mode output
       against the differential one over the states and the band, -33.0 dB at ss_hot to -36.6 dB at ff_cold
       (sparam's mode_conversion_db in the CI run of commit 145479e).
   * - R-24
     - No input limit was stated; above +5 dBm at 1.32 V, an on switch's gate swings past the kit's 1.6 V
       rating.
     - medium
     - Either port limited to +5 dBm in the documents.
     - None; a rule of use.
