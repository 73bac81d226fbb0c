Design notes
============

Each entry is a failure met while the first circuit was built, with its cause and the fix. Figures name the
deck or run that made them. Runs named ``signoff sim`` were made with ``signoff sim signoff/phovec.toml BENCH
--corner CORNER`` on the schematic. Block decks of the hybrid, combiner and vm alone, and the trial transients,
were made while sizing and are not kept in the project.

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

**IM3 of the vm against overdrive.** With tones of 0 to 8 dBm the vm's IM3 hardly moved with the gate drive
(0.16 of the Ron-modulation model's slope), because at those levels a mechanism that the model leaves out
dominates. The tones were lowered to -12 to -4 dBm. The slope against amplitude then is 0.97 of the model's,
but against overdrive only 0.73 at tt. Replacing the rppd terminations with ideal resistors or removing the
crossed switches changed IM3 by under 0.1 dB, so neither causes it. The row stays open.
