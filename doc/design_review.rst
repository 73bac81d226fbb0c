Design review
=============

The plan was reviewed before any design work against the requirements alone, by reviewers who had no part in
it. They worked concrete cases through it and reported only faults that they could show. A second reading of
the plan and the specification added the case R-12. The table gives each failing case, its severity, the fix or
the reason for none, and the test or run that covers it, with what that run has shown so far. A run marked "not
yet run" belongs to a part that is not built. Runs named ``signoff sim`` were made with ``signoff sim
signoff/phovec.toml BENCH --corner CORNER``, and "the whole run" is ``signoff run signoff/phovec.toml``. Every
figure here comes from the schematic, because no layout is drawn yet.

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
       at ff_hot and ss_cold and im3 overdrive slope: in the whole run of commit 64c7704, p1db_in is +8.4 dBm at ss_hot, +8.7 dBm at ss_cold and +13.6 dBm at ff_hot (met); im3_slope_overdrive is 0.50 to 0.82 of the model's (missed, pending).
   * - DR-2
     - In the near-diagonal states S22 is one vm's whole reflection, -7.4 dB at 32 GHz with the first sizing.
     - high
     - Full-scale conductance near 1.6/50 S (1.30/50 S as built), input and output terminations sized apart
       (50 and 100 ohm), wcomb centred near 30 GHz, vm capacitance absorbed.
     - ``signoff sim`` sparam at ff_cold and ss_hot before the table was frozen: S22 -16.8 dB and -12.4 dB, S11
       -16.4 dB and -15.3 dB. s22_worst at every corner: -12.4 dB worst, at ss_hot, in the whole run of commit 64c7704 (met).
   * - DR-3
     - The node capacitance limit and the vm loss budget cannot both hold, and node capacitance rose with code.
     - high
     - Unit switch 0.3 um wide, vm loss budgeted at 10 dB, loss chain at 17.5 dB typical.
     - AC run of the vm node capacitance at tt with the far port shorted, from a sizing deck of the vm alone
       not kept in the project: 31.7 fF at code 0, 34.4 fF at code
       63. vm loss 9.4 dB at full scale, tt. il_mean, s11_worst and s22_worst at every corner: il_mean -17.6 dB, s11_worst -15.0 dB and s22_worst -12.4 dB at their worst corners, in the whole run of commit 64c7704 (met).
   * - DR-4
     - A table fitted at tt drifts with Ron at the other corners, 2.6 to 3.8 degrees RMS at ff_cold by
       estimate.
     - medium
     - Table chosen over all five corners (minimax) with the generator's five-corner record.
     - Not built yet: the committed table is searched at tt alone. With it, phase_rms at every corner:
       0.35 to 1.72 degrees, worst at ss_hot, in the whole run of commit 64c7704 (met, with the tt table).
   * - DR-5
     - The tran bench and p1db on the extracted core would push the whole run over the CI time.
     - medium-high
     - p1db in the worst states only, the carrier on only in the measurement windows, minutes from measured
       runs.
     - Measured CPU time of each bench and of the whole run, in the README. The slowest runs are tran at ss_cold (294 s) and wiring at tt (295 s); the whole run took 700 s on 8 cores, and ``.ci/run`` on a clean clone of commit 33d0f61 took 939 s with both faults.
   * - DR-6
     - Words that are multiples of 8 leave the low phase bits at zero, so a swapped low bit passes.
     - medium
     - tran prints its figure only when every settled enable equals the table; the words changed again for
       R-12.
     - function_typical and function_corners: 0.36 degrees at tt and 2.83 degrees worst, at ss_hot, in the whole run of commit 64c7704 (met).
   * - DR-7
     - Circuit faults planted in schematics vanish once the extracted vm replaces the schematic.
     - medium
     - A circuit fault lives in the source that the benches simulate, and moves into the layout script.
     - Not yet run: the layout is not built. The fault of bit 5 is a patch of ``xschem/vm.sch`` today.
   * - DR-8
     - The drawn vm's configuration has no locked limits file.
     - medium
     - ``signoff/vm.limits.toml`` is locked before any drawing starts.
     - Not yet run: the layout is not built.
   * - DR-9
     - The decoder and its testbench read the same table, so a table error cannot fail the testbench.
     - medium-low
     - The testbench checks properties that do not come from the table, and the fault is planted in the table.
     - Not yet run: the decoder testbench is not built.
   * - DR-10
     - Rising and falling gates cross threshold at different times, so old and new enables overlap during a
       word change.
     - low
     - Claim dropped. tran measures from 1.7 ns after each clock edge, because at 0.7 ns the gates were still
       up to 357 mV from their rails at ss_cold (design notes).
     - tran at every corner with the windows 1.7 ns after each edge. Word-change plot of the I vm gates in
       ``doc/plots/word_change.png``: function_corners met in the whole run of commit 64c7704.
   * - DR-11
     - A gate resistor sized at tt falls to 6.6 times the gate reactance at ff_hot.
     - medium
     - Sized for ten times the gate reactance at 26 GHz at ff_hot (10.5 to 11.5 times for bits 2 to 5). Bits 0
       and 1 take bit 2's resistor, 3 and 6 times, because a longer rhigh loads its gate with more capacitance
       than the gate has (design notes).
     - p1db and im3 at ff_hot: p1db_in +13.6 dBm at ff_hot, met; im3 amplitude slope 0.98 and overdrive slope 0.77 of the model's at ff_hot, in the whole run of commit 64c7704.
   * - R-12
     - The eight tran words 0, 9, 18 to 63 all have phase[5:3] equal to phase[2:0], so phase bits swapped
       between the decoder and the top level still decode every word right, and no row sees it.
     - medium
     - tran words 0, 11, 22, 29, 39, 44, 49 and 58, and the wiring bench, which loads all 64 words through the
       decoder at tt and compares every enable at the core's pins with the table (row wiring_all_words of the
       project's own).
     - wiring_all_words: 0 enables differ from the table over all 64 words, in the whole run of commit 64c7704 (met). The planted fault that swaps phase[5:3] with phase[2:0] in ``spice/phovec.spice`` fails this row, and the fault of vm bit 5 fails function_typical, in ``signoff run signoff/phovec.toml --only faults`` on the sources of commit 61f665d (both caught).
