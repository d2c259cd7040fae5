.. ============================================================================
.. design_notes.rst : design failures met, with cause and fix
.. ============================================================================

Design notes
============

Each failure met while the blocks were designed is kept here with its cause
and its fix, so that the same slip is not made twice.

1 DAC and drivers
-----------------

1.1 Sampler stand-in drift
   A 1 Gohm stand-in for the sampler's off switch let the top plates drift
   12 uV towards 0.9 V over the 100 ns hold, which swamped the settling
   error. The stand-in was raised to 100 Gohm (0.1 uV of drift) and later
   replaced by the sampler itself.

1.2 Rounded measures
   ngspice's meas keeps seven digits, so settle_mv stuck at 0.1 uV. The
   error is now read from a vector with the final value subtracted first.

1.3 vrefmid switch overdrive
   A standard NMOS has only about 0.36 V of overdrive at 0.6 V and ss, and a
   PMOS at 0.6 V is nearly off, so a transmission gate adds gate charge but no
   conductance. The vrefmid switch is an lvt NMOS sized to its driver, which
   holds the loop of the largest step near 0.5 ns at ss.

1.4 Grounded plate dragged below ground
   When bit 7 switched on the same side after bit 8, the top plate fell
   150 mV in 0.2 ns and dragged the grounded bp8 to -82 mV at ff, so bit 8's
   output devices saw 1.98 V between gate and drain. The pull-down is now
   four times wider and its gate rises slowly through narrow series PMOS, so
   the worst dip is -24 mV. Settling at ss_hot went from 0.016 to 0.090 mV,
   well inside 0.59 mV. A long-channel slow gate was tried first, but its
   channel charge lifted the NOR stack node to 2.44 V.

1.5 Kit buffer overshoot on the driver inputs
   The sky130_fd_sc_hd__buf_2 cells that drive set and bit overshoot a light
   input by about 85 mV at ff, which put 1.985 V on the input inverters.
   Each input carried 35 fF of MIM, because 20 fF still gave 1.946 V at ff
   and -20 C. Those loads cost about 18 uW of pin charge at 5 MS/s, and a
   poly resistor in series with the input gates replaces them (1.8).

1.6 Floating NOR node at the end of a conversion
   set and bit fall on the same edge, so both PMOS of the pull-down gate's
   stack turn off together and their channel charge lifts the node between
   them above vdd: 2.11 V at ff and 2.24 V at ff and -20 C on the first cut.
   The three-bit case of the review could not show it because it has no
   release. The narrow PMOS and 20 fF on that node mend it, and 20 fF on
   bitb and 10 fF on ngate stop the same kick on the small bits.

1.7 Grounded plates dragged at the release
   Once the vrefmid switches were three times wider (2.4), the plates at
   vref returned faster than the grounded ones and pulled a grounded plate to
   -130 mV at ff. setb now rises through a minimum PMOS, so the vrefmid
   switch of a grounded plate conducts from setb near Vt, before those of the
   plates at vref. The pull-down's turn-off NMOS scale with the pull-down,
   because a minimum one let ngate dip to -36 mV as the plate fell.

1.8 Series input resistor with equal time constants
   With equal time constants on set and bit, set_in rose before bitb fell,
   pgate glitched low on the grounded side, and its recovery lifted the
   resistive set_in to 2.027 V on xsbn at ff and -20 C. set is now slowed
   twice as much as bit and the bitb load halved to 10 fF, so bitb falls
   first. The worst driver device then reads 1.9357 V at ff and -20 C with
   buf_6 cells on both pins.

2 Sampler
---------

2.1 Charge injection of a wide switch
   A 40 um switch, sized for on-resistance alone, injected a signal-dependent
   charge on the top plates that cost more SFDR than its low resistance won.
   The switch was cut to 10 um. A fit of the tracking lag of that first cut
   gave a time constant of 1.23 ns at ss_hot against the 1.5 ns budget; 2.4
   gives the figure that a bench now prints, and why the switch went back up
   to 14 um.

2.2 Device voltage at the hold instant
   At ff (1.9 V, 105 C) device_v read 2.04 V across xpup and xpun (Vds) just
   after sample fell. The boost PMOS stayed on while the turn-off stack pulled
   the gate below vdd, so the gate discharge dragged the boosted node below
   vdd against the recharge PMOS. The boost capacitor then coupled its bottom
   plate, and the boost PMOS gate with it, about 0.13 V below ground before
   the grounding switch was on.

   The fix changes the order of turn-off. An lvt NMOS follower on phib lifts
   the boost PMOS gate to about vdd - Vtn first, so the boost PMOS opens once
   the boosted node has come down to about vdd and the recharge PMOS clamps
   it there. The gate pull-down runs on nor(sample, phi), so it starts only
   after that lift, and the bottom plates are grounded last, after phid, so
   a bottom plate never leads its gate. The nodes that the new edges kick
   carry MIM loads, and the grounding switches are 6 um.

   Of about fifteen variants run on a shortened deck, those that coupled the
   bottom plate below ground through another path, or grounded it ahead of
   its gate, failed at ff or ss between 1.95 and 2.37 V. The kept netlist
   gives device_v of 1.847, 1.928, 1.871 and 1.941 V at tt, ss, ss_hot and
   ff (sampler_sfdr, 2026-12-25), so the margin is 9 mV at ff and 22 mV at
   ss. The cost is a later switch-off, 0.36 ns after sample falls at ff and
   0.74 ns at ss against 0.14 and 0.27 ns, and about 2 uW more on vdd, mostly
   in the new MIM loads.

2.3 Boost capacitor lifted at turn-off
   At ff, 1.9 V and -20 C device_v read 1.954 V on xchp and xchn (Vgs) about
   0.8 ns after each fall of sample. The boost PMOS gates were lifted to vdd
   on phid while the bottom plates still floated near 0.18 V, so that edge
   and the edge of hold kicked the boost capacitors up against the grounded
   switch gates. The gates are now lifted on holdb, the inverse of hold, so
   only after the bottom plates are grounded. The figure at that crossing
   went to 1.932 V.

2.4 Tracking time constant
   The first bench to print it (sampler_tracking) read 1.92 ns at ss_hot
   against 1.5 ns. The parked vrefmid switches sit in series with the source
   and the switch, and took about 0.46 ns of it, the switch 0.78 ns and the
   source 0.57 ns. The vrefmid switches are three times wider and the switch
   is 14 um, which gives 1.35 ns. The wider switch deepened the basep dip at
   the rise of sample (1.945 V on xgrp at ff), so the grounding switches are
   8 um.

2.5 Boost switch gates behind the sample resistor
   With the gates of xpep and xpen behind the new sample resistor, basep and
   basen rising with the input during tracking lifted sample_in to 1.9515 V
   at ff and -20 C. Those two gates now sit on the pin, which the logic cell
   holds firmly, and their worst device reads 1.918 V.

3 Conversion logic under d_cosim
--------------------------------

3.1 Output port wider than 32 bits
   With all 40 logic outputs in one 40-bit port the run hung, and narrower
   tests showed that d_cosim's Icarus bridge passes a port of up to 32 bits
   and no wider. The wrapper has two output ports, the 29 controls and the
   11 result bits, which the deck still lists as one output vector.

3.2 Continuously assigned output ports
   An output port driven by a continuous assignment kept its first value in
   ngspice. The wrapper writes its output ports from always_comb blocks.

3.3 Unknown band of the input bridge
   With in_low and in_high at 45 % and 55 % of vdd, each clock edge passed
   through an unknown state, which Verilog counts as a second edge, so the
   conversion ran at twice its rate. The input bridge has one threshold at
   mid-supply.

3.4 Clock gate unknown in reset
   The kit's clock gate latches compare only while clk is low, and its latch
   powers up unknown. With the clock high at the start of reset the reset
   test read cmp_clk as unknown until the first low phase. The gate's output
   is also ANDed with compare, which reset clears.

3.5 Comparator clock after a short reset pulse
   With rst_n ANDed after the clock gate, a reset pulse that began and ended
   within one high phase left the gate's latch open, so cmp_clk rose again
   for the rest of that phase, outside cycles 4 to 13. The logic bench against
   the model found it. compare, cleared by reset and changed only while clk
   is low, now closes the gate, and the bench keeps the short pulse.

3.6 Partial result after release
   Released an edge late, a register could mark the conversion that follows
   release valid, and code showed a partial result without valid after each
   release. converting is now set on leaving cycle 0, and code loads only
   with valid.

3.7 Logic timing at the slow library
   The plan allowed 1 ns from the clock to set and bit at the drivers. At the
   kit's ss_n40C_1v60 library with the 5 % derate the latest DAC control
   (sample) leaves 1.28 ns after cmp_clk falls, of which the negative-edge
   flip-flop with reset takes 0.76 to 0.88 ns. The flow therefore holds what
   settling needs, 5.5 ns before cmp_clk rises again, which leaves the logic
   1.64 ns. The spare time in the bit cycle falls from 0.64 ns to 0.36 ns at
   that library, which lies below the 1.7 V supply range.

3.8 Corners mixed in one timing session
   With the slow and fast libraries in one OpenROAD session the stock flow
   mixed them in the latency of cmp_clk, reported false violations and
   upsized cells to mend them. flow/report.tcl times each library in a
   session of its own.

3.9 Clock tree under every gate
   Given only the small clock buffers, clock-tree synthesis still built a
   tree under each AND gate, whose gated clock reaches three registers at
   most, and balanced them with chained buffers: 59 clkbuf_4 and 256 uW in
   all. The tree is now built on the free clock alone, with no insertion
   delay, and each gate drives its own registers. The flow repairs hold where
   a gate's delay skews them against the count.

3.10 One-hot count
   Yosys recoded the 4-bit count as a one-hot state machine of 14 registers,
   every one of them on the free clock. The count is marked to keep its
   encoding, and it is held in a Gray code, so each step switches one
   register.

3.11 Zero-delay races on the routed netlist
   Simulated in zero time, the routed netlist gave wrong codes, because its
   clock tree is several cells deep and the later registers took the new
   value on the same edge. The activity run of logic_flow gives the kit
   flip-flops 0.1 ns from clock to output. The synthesised netlist of the
   other benches has no tree and is unaffected.

3.12 Power figures kept after a load change
   OpenSTA kept its power figures after set_load changed a port's load, so
   the charge into the analog pins is computed from each port's activity and
   its load in the constraints instead.

4 Converter bench
-----------------

4.1 Input order
   The first input changed before the first conversion started, so every
   code belonged to the next input. Each input now changes 0.4 cycles
   before the conversion that takes it, after D0 of the one before.

4.2 Run time
   A 20 ps print step also capped the internal time step, and one conversion
   took a minute. The print step is 100 ps, and the edges still get their
   own small steps. The eight conversions take about 2 minutes at tt.

5 Comparator delay bench
------------------------

5.1 A broken latch gave no figure
   With the shorting switch gated by the wrong phase, the latch never
   regenerated and the bench printed no decision_ns at all, so the row read
   as a run that could not be judged rather than as a miss. A decision that
   is missing, late or wrong now counts as the whole high phase (7.1 ns), and
   the bench prints the counts of missed and wrong decisions beside it.
   Those counts cover all twenty decisions, 1 to 200 mV, and each has its
   own row at zero, so a bad decision off the 1 mV set still fails.

5.2 Device-voltage spikes under a coarse step
   At a 20 ps print step the coupled spikes on the comparator read about
   15 mV low against a 2 ps step. The delay bench runs at 5 ps, which agrees
   with 2 ps within 2 mV, and takes about 22 s.

5.3 Which output to time
   The delay bench timed the first of q and qb, but the logic reads q, which
   falls one NAND after qb rises on a 0 decision. It now times q for both
   polarities. With the clock also brought through a kit buffer, the netlist
   of that day read 1.115 ns at ss against 0.960 ns before.

5.4 Noise integration start
   comparator_noise started its integration window at the clk pin, 87 ps
   before clkd at ff, so the window was long and the estimate low. It starts
   at clkd. The netlist of that day then read 0.515 mV at ff.

5.5 Offset bench presets
   comparator_offset preset q's two measures to -1 and took a value below 0
   as a failed measure. On the extracted comparator q settles about 0.2 mV
   below vss, so every sample failed with no figure. The presets are now
   -1000 V and a value below -1 V counts as a failed measure.

6 Simulator tolerance
---------------------

6.1 Sampler deck reltol
   A 68 dB spur on a 1.2 V peak is 0.24 mV, finer than the default reltol
   resolves, so the sampler deck sets reltol=1e-5. Run at tt against
   reltol=1e-6 (``make reltol``, 2026-12-25), the sampler of 2.2 gave
   88.37 dB and 1.8471 V against 88.42 dB and 1.8475 V. The first cut gave
   87.30 dB and 1.9396 V against 87.29 dB and 1.9395 V. The tighter run takes
   3 minutes against 2.

   The sampler of 2.3 and 2.4 gave 89.87 dB and 1.8360 V at tt against
   89.91 dB and 1.8379 V at reltol=1e-6, both with signoff's start-up file.

6.2 Hand runs without signoff's start-up file
   ``make reltol`` ran the copied deck with ngspice's defaults, while signoff
   runs every deck with its own .spiceinit (ngbehavior=hsa among others), so
   the two runs of 6.1 before 2.3 did not use the same settings. The target
   now points SPICE_USERINIT_DIR at signoff's file.

6.3 Converter deck reltol
   The converter deck runs at the default reltol. Run at tt with reltol=1e-5
   (``make converter_reltol`` on commit 300e5a8, schematic comparator), it
   gave the same eight codes as the default run (517, 506, 773, 250, 763,
   260, 965 and 58), the same 0.438 LSB DC error, 4.200 against 4.194 mV of
   common-mode error and 65.75 against 65.78 uW. The tighter run took
   10 minutes against 2.5.

7 Comparator device voltages
----------------------------

Every 1.8 V device must stay within 1.95 V, which leaves 50 mV for coupled
spikes at 1.9 V. The first cut, clocked through a kit buffer as in the
converter, read 2.03, 1.97, 1.93, 2.16 and 2.12 V at tt, ss, ss_hot, ff and
ff at -20 C.

7.1 Set and reset stacks
   The clocked NMOS sat at the bottom of each stack, so setm floated when
   clkd fell while outp was low, and its channel charge pulled setm 0.26 V
   below vss just as setb went high. That put 2.16 to 2.22 V on xsetn1 and
   xrstn3. The clocked device now sits at the drain side of both stacks.

7.2 SR latch pull-downs
   When qb fell while setb was low, qm floated and dropped to -0.18 V under
   a high q, which put 2.08 V on xqn1 and xqbn1. The device gated by the other
   output now sits at the drain side. setb is high in every reset, so the
   bottom device grounds qm there.

7.3 Kit buffer kick on clk
   A buf_2 that drives only about 15 fF of gates lifts clk 60 to 80 mV above
   vdd at the start of each fall, through its own Miller coupling. That put
   1.96 to 1.98 V on xrstn1 and xbuf1n. A 4 by 1.75 um NMOS capacitor on clk
   (about 60 fF) cuts the spike to 18 mV and costs about 30 ps at ss. Larger
   clk-gated devices only moved the spike onto rst and clkb.

7.4 Latch at the start of reset
   The fall of clkd pulled tail2 and the low latch output below vss, while
   the precharge of fp and fn and the rise of rst lifted the high output and
   head above vdd, so xmid, xlatn, xlatp and xshare saw 2.0 V. xtail2 is
   1.5 um and the edges that start the reset are slow (weak xbuf1p, xbuf2n,
   xrstp1, xrstp2 and precharge devices). The edges that start a decision
   stay fast.

7.5 Set-gate pull-ups
   In fast decisions the gate charge of the lvt pull-ups pushed setb about
   0.1 V above vdd as outp rose. They are 1 um, and the wider SR latch
   inputs (6 um PMOS, 5 um NMOS) load setb. xsetn1 at 0.8 um recovers the
   speed. The set-gate thresholds are now 0.91, 0.88, 0.89 and 0.94 V at tt,
   ss, ss_hot and ff, slightly below the reset level, so they rely on clkd
   holding the gates high in reset.

7.6 Noise after the bench repair
   With the integration window starting at clkd (5.4), the faster latch read
   0.541 mV at ff. Thermal noise of the input pair dominates, so the pair
   went from 10 to 14 um, which gave 0.458 mV.

8 Comparator layout
-------------------

The comparator is drawn by layout/comparator.py from one device table. The
input pair is 8 + 8 fingers of 1.75 by 0.5 um in the order
DBBAAAABBAABBBBAAD, with tied dummies at both ends and a gate contact on each
finger. The latch, set, reset and SR latch devices are mirrored about the
cell's axis, and the clock buffer and the rst NOR are drawn once, in two rows
between the input stage and the latch. The cell is 29.86 by 29.49 um.

8.1 Every 1 mV decision wrong in the first drawing
   The clock nets coupled unequally onto fp and fn and onto outp and outn
   (for example 0.80 fF from rst to fn against 0.06 fF to fp). A few
   hundredths of a fF is worth about 1 mV here. The rows are mirrored, the
   pair is antisymmetric, and nets with pins on both sides get mirrored
   spines. One-sided spines are kept away from the quiet pairs, which brought
   every imbalance under 0.04 fF.

8.2 Twist crossovers
   The net that crosses in metal 3 at a twist gets about 0.19 fF more load to
   vss. Each pair twists in two rows and the two nets take turns on the
   crossover.

8.3 Reset memory at ss
   With the drawn load, the standard shorting switch, nearly off with both
   outputs near mid-rail at ss and -20 C, left about 0.2 V between outp and
   outn at the end of the 7 ns reset, so each 1 mV decision repeated the last
   one. Twice or four times its width, faster reset edges and a faster
   precharge each still left 12 missed decisions. The lvt switch mends it.

8.4 Reset late behind the drawn wiring
   rst rose 1 ns late at ss behind the drawn clkd and rst wiring. Wider
   xbuf2n, xrstp1, xrstp2 and xrstn1 restore the edges.

8.5 Kicks past 1.95 V from neighbouring tracks
   Adjacent tracks gave 5.9 fF between q and qb, and clkd ran beside qb and
   beside setb and rstb, which kicked them past 1.95 V at ff. These nets are
   kept off neighbouring tracks. The rising clk lifted clkb through the gates
   of xbuf1n and xbuf1p to 1.961 V at ff and -20 C once xbuf1n was 1.3 um.
   A shorter xbuf1p holds clkb at 1.947 V with no more gate on clk, where a
   doubled clk load cost 0.17 ns at ss.

8.6 Decision time on the extracted netlist
   The drawn comparator first missed 1.5 ns at ss and ss_hot. Every stage
   was slower than on the schematic. At ss the extracted run reaches clkd at
   0.29 ns (0.23 on the schematic), fp and fn at 1.2 V at 0.64 ns (0.43),
   50 mV between the latch outputs at 0.85 ns (0.51), 500 mV at 1.17 ns
   (0.68), setb or rstb at 1.35 ns (0.80) and a falling q at 1.72 ns (1.09).
   The attempts are listed below, each from ``signoff run
   signoff/comparator.toml`` or the extracted delay bench at ss.

   .. list-table::
      :header-rows: 1
      :widths: 50 12 38

      * - Attempt
        - ss (ns)
        - Outcome
      * - first layout, every device split in mirrored halves, netlist before
          the device-voltage repair
        - 1.89
        - 1.81 ns at ss_hot; wiring of 37 fF on clkd and 42 fF on rst
      * - redrawn for the repaired netlist, clock devices drawn once
        - 7.1
        - every 1 mV decision missed (8.3)
      * - lvt shorting switch
        - 1.96
        - kept
      * - layout tidied (8.1, 8.5)
        - 1.82
        - kept; the clkb kick at ff and -20 C then failed
      * - clk load doubled
        - 2.07
        - too slow, replaced
      * - shorter xbuf1p
        - 1.89
        - kept
      * - latch NMOS twice and latch PMOS 1.5 times as wide
        - 1.725
        - kept, 1.583 ns at ss_hot
      * - header 7.5 um
        - 1.668
        - dropped, latch reset level 149.4 mV at ff against 150 mV
      * - SR latch pull-down twice as wide
        - 1.68
        - dropped, 1.966 V at ff and -20 C
      * - latch tail or xmid 1.5 times as wide
        - 1.72
        - no gain
      * - xmid 4 um against the offset (8.7), keeper 0.65 um
        - 1.721
        - kept, 1.610 ns at ss_hot
      * - xtail1 2 um and an SR latch whose outputs are each driven both
          ways, setb up and rstb through an inverter down, held by a weak
          inverter pair
        - 1.508
        - dropped: q and qb were kicked past the rails when a driving device
          turned off at the start of a reset, 1.959 V at ff and 1.966 V at
          ff and -20 C, and the weak pair is no NAND SR latch
      * - as above, held by 1 um PMOS and 0.65 um NMOS, inverter NMOS
          3 by 0.3 um to load setb and rstb
        - 1.540
        - met the device voltages (1.9486 V at ff and -20 C); dropped, no
          NAND SR latch
      * - as above, input tracks reordered (below)
        - 1.458
        - dropped, no NAND SR latch
      * - NAND SR latch of an internal pair qi, qbi with one output NAND
          each
        - 7.09
        - dropped: the reset left 44 mV between outp and outn and every
          1 mV decision repeated the last one
      * - NAND SR latch for each output with a light copy of the other
        - 7.09
        - dropped: outp and outn stayed over 200 mV apart in the reset
      * - NAND SR latch with the pull-downs below, set enable sharing a
          diffusion with xsetn1
        - 1.787
        - dropped: setb coupled 0.62 fF to outp, and the reset left 19 to
          26 mV towards the last decision
      * - NAND SR latch kept, a pull-down on each output driven from the
          other side's gate output, xtail1 2 um, input tracks reordered
        - 1.440
        - kept: 1.288 ns at ss_hot, 0.977 ns at tt, 0.751 ns at ff

   Four findings closed the row. Each came from the extracted delay bench
   at ss, run on the drawn cell or on its extracted netlist with the
   capacitors of one net removed, averaged with their mirror images, or
   with devices added by hand.

   - Removing all wiring capacitance gives 1.08 ns, and removing that of
     outp and outn alone 1.44 ns, so the latch outputs carry most of the
     drawn load.
   - A falling q waited for qb to rise through its 50 fF, 0.18 ns more than
     a rising q. The kept latch is still a NAND SR latch, and xqa pulls q
     down as soon as rstb falls, through rsti, rstb inverted; xqba does the
     same for qb. q now follows setb or rstb by 0.21 ns either way.
   - The slow polarity also lost to a systematic input kick. At each rising
     clkd, inp - inn moved from 1.00 to 1.29 mV: the row-2 clkd track
     coupled 0.87 fF to inp and 0.04 fF to inn, and tail1 2.88 fF to inn and
     1.53 fF to inp. The input pair's tracks are now routed first, between
     the empty spare tracks and tail1, which moves by a few tenths of a volt;
     clkd couples 0.04 fF to each input. tail1 still couples 2.74 fF to
     inp and 1.25 fF to inn. The polarities now differ by 33 ps instead of
     0.27 ns.
   - xtail1 went from 1 to 2 um: fp and fn reach 1.2 V 0.2 ns after clkd
     instead of 0.33 ns. Noise at ff stays at 0.38 mV; the offset is in 8.7.

   The new devices cost width. xqn1 went from 5 to 2 um and shares a
   diffusion with xqn2, and the gap between device outlines went from 0.35
   to 0.28 um; where gate contacts of neighbouring groups then come closer
   than the NPC spacing, their NPC is merged into its bounding box, as the
   rule asks. A box that would cover a diffusion contact, which NPC must not
   overlap, failed licon.4, so such a cluster keeps its own shapes.

   With the weak pull-downs the rising clkd kicked setb and rstb to 1.960 V
   at ff and -20 C on the first decision after the long reset, where the
   old 5 um xqn1 had loaded setb. The gates of xqn1 and of the inverter
   NMOS xsin, 0.3 um long, load setb again, and the slow seti fall at the
   start of each reset keeps xqba from kicking qb below vss: the worst
   device voltage is 1.9469 V at ff and -20 C and 1.9439 V at ff.

   The head node floats at about 1.52 V in reset, so the latch PMOS pair
   regenerates against the shorting switch, and outp and outn still differ
   by 3 to 5 mV after the 7 ns reset at ss, towards the last decision. A
   0.42 um NMOS from head to vss gated by rst removed that difference in a
   netlist probe but gained only 0.02 ns. Drawn, it made head swing from 0
   to vdd every cycle and 12 of the 20 decisions of the delay bench were
   missed, so it was not kept. setb, rising at the start of each reset
   after a 1 decision, kicks outp towards that decision; setb and outp are
   kept off neighbouring tracks, 0.31 fF against 0.36 fF.

   The 50 fF that the delay bench puts on qb stands for wiring that the IP
   does not have, since only q leaves for the logic. With 5 fF on qb the
   eleventh attempt gave 1.616 ns at ss, so that load was worth about 0.1 ns
   of the slow polarity and could not close the row alone. The bench keeps
   50 fF on both outputs.

8.7 Offset sigma
   The changes of 8.3 to 8.6 raised the offset sigma at tt from 4.31 mV to
   5.88 mV on the schematic, and the extracted comparator gave 6.45 mV at tt
   and 7.15 mV at ff against 6 mV. A 20 mV source in series with one gate of
   each pair, on the schematic at tt with mismatch off, showed where the
   offset comes from. The input pair refers 1:1, xmid 0.25 and the latch
   PMOS 0.5, while the latch NMOS moved the trip point by less than 0.5 mV.
   With the sigma of each device's Vgs from a 60-device Monte Carlo (1.38 mV
   for the input device, 6.04 mV for xmid, 5.77 mV for the latch PMOS) the
   latch PMOS gave 4.1 mV of the total. It is on from the start of each
   decision at mid-rail, before fp and fn have parted, so its mismatch is
   regenerated with a head start.

   The variants below were each run with the same series sources, and the
   kept one with 30 samples (``signoff sim signoff/snecta.toml
   comparator_offset --samples 30``) and the extracted delay bench at ss.

   .. list-table::
      :header-rows: 1
      :widths: 40 20 40

      * - Variant
        - Latch PMOS weight
        - Outcome
      * - rst later (xrstn1 0.42 um), header opens with clkd
        - 0.475
        - little gain, dropped
      * - header 3 um
        - 0.425
        - little gain, dropped
      * - latch PMOS 6 by 0.3 um
        - 0.375
        - 1.56 ns at ss on the schematic (1.01 before), dropped
      * - xmid 4 by 0.3 um
        - 0.25
        - kept; 3.53 mV schematic, 3.18 mV extracted at tt, 1.04 ns at ss
          on the schematic, 1.72 ns extracted

   The wider xmid couples the rising fp and fn onto the shorted outputs in
   reset, which lifted the reset level at ff to 161 mV against 150 mV. The
   keeper pulls it back within the 7 ns reset: its three devices went from
   0.42 to 0.65 um, which gives 124 mV at ff. A shorter keeper device gave
   95 mV but changed the drawn rows, which cost 0.17 ns at ss and put
   1.959 V on a device at ff and -20 C, so the width was changed instead.
   xmid shares one diffusion with the latch NMOS of its side, so the cell
   stays within 30 by 30 um (29.77 by 29.91 um).

   The changes that closed 8.6 doubled xtail1, which shortens the
   integration. The row's 30 samples at tt (``signoff sim
   signoff/snecta.toml comparator_offset --corner tt``) give 3.37 mV on the
   kept design. The same draw gave 5.83 mV on the driven-latch attempt of
   8.6, but 60 samples with another seed (``--samples 60 --seed 2``) gave
   3.63 mV for that attempt and 3.28 mV for the eleventh attempt with the
   input tracks reordered, which had 2.97 mV from the row's draw: a 30-sample
   sigma moves by about a quarter from one draw to the next.

9 Model benches
---------------

9.1 Noise in the DNL ramp
   With the comparator noise and kT/C on, 16 samples a code gave 0.42 LSB of
   DNL from histogram scatter alone. The ramp runs without noise, so each
   code's width is its static one, and the sine runs keep every noise source.

9.2 Ramp short of an end code
   With the boost capacitors at a tenth of their value the ramp at ss reached
   codes 34 to 989 only, the linearity fit stopped the model bench, and the
   run gave no SNDR, so the planted fault was not judged. A ramp that misses
   an end code now counts those codes as missing (DNL of -1), the INL is not
   printed, and the SNDR stands.

9.3 Logic of model_dc
   model_dc compiled its own copy of the RTL for the converter deck, which
   no longer compiled once sar_logic used the kit's clock gate, and which
   differed from the netlist that the converter bench runs. It now compiles
   the synthesised netlist with the kit's cell models, as the build does.

9.4 Offset after each decision in every Monte Carlo sample
   The fine pass that reads the offset after a 1 and after a 0 doubled the
   run time of comparator_offset, which runs 30 mismatch samples. The pass
   now has a deck of its own, comparator_memory, run once a corner and read
   by both model benches, and comparator_offset keeps the single ramp.

9.5 Bit steps read with the comparator held in reset
   On transistors every decision of a full-scale sine was explained if the
   comparator saw the residue plus 0.17 to 0.26 % of the held input, which
   the measured bit steps did not give. model_dc now prints, for its eight
   inputs, the measured top-plate difference before each decision against
   the model's residue along the same decisions. At tt the small bits' steps
   were 0.2 to 0.25 % smaller within a conversion than the steps deck gave.
   Hand runs of copies of the steps deck found the cause: with cmp_clk
   running as in a conversion, bits 4 to 0 step 0.23 % less than with the
   comparator held in reset, while a held difference stays put over 17
   clocked decisions. The comparator that is clocked loads the top plates
   about 11 fF more than one in a long reset. The steps deck now runs
   cmp_clk and reads the plates in the comparator's reset, as a conversion
   does.

9.6 Top-plate load that falls as the plates part
   With those steps the small bits agreed within 0.005 LSB, but the large
   bits' steps taken on plates far apart were larger than the same steps
   taken from zero, and model_dc's worst level error grew from 0.41 to 0.69
   LSB at tt. The load on the plates falls as they part, so a step moves a
   fixed charge q = x + a |x| x. The steps deck now steps bit 7 a second
   time on plates that bit 8 holds near -0.6 V, which gives a = -0.00107 per
   volt at tt, and the model and model_dc take every step in that charge.
   The worst level error fell to 0.40 LSB, and what remains is mostly the
   hold (-0.046 % of the input at D9), which the model's sampler fit
   carries and model_dc leaves out. The figures of 9.5 and 9.6 are from
   ``signoff sim`` of model_dc at tt on commits 4a76d6a and a2792a1, with
   the sampler, arrays and drivers as schematics.

9.7 A decision against its residue at full scale
   In the ``.ci/run`` of commit 628d05b, model_dc at tt found the
   transistors taking D3 against the top-plate difference read 0.2 ns
   before cmp_clk rises, at -0.98 LSB for the +1.05 V input and +0.83 LSB
   for the -1.05 V one, so their codes are 968 and 55 where the model gives
   967 and 56. One more, D0 of the -605 mV input, is taken against +0.51
   LSB, and the other 77 decisions follow their residues. The two at D3
   follow a strong decision of the other sign at D4, and no block figure
   that the model takes carries an error of 2 mV there. The cause is not
   found yet (signoff/pending, converter_decision).

10 Comparator on the IP's loads
-------------------------------

In the IP the comparator's clk is driven by the logic cell that the flow
places (buf_2, with buf_6 possible), q drives the cmp net (one cell input and
about 3 fF of wire) and qb drives nothing outside the cell. The benches had
loaded q and qb with 50 fF each and clk with a kit buf_2 and the cell's own
60 fF gate capacitor, which cost about 10 uW. The comparator of the main line
read 1.9469 V at ff and -20 C with those loads, and 2.084 V on xqba at the
same crossing with the IP's loads (comparator_delay with the IP's loads, hand
run, ff at -20 C). The rows comparator_device_voltage and
comparator_device_voltage_cold stay open in signoff/pending after the three
attempts below.

10.1 First attempt: no pin capacitor, lighter SR latch
   With xclkcap removed, the SR latch output PMOS narrowed from 6 to 2 um and
   xqa and xqba from 3 to 1.5 um, every row held at tt, ss and ss_hot, and
   energy fell from 1.17 to 1.03 pJ a decision at tt. At ff clk rose to
   1.9635 V and clkb to 1.9725 V at -20 C, and qb was kicked 65 mV over vdd
   by seti's rise through xqba's gate. Narrowing xsip and xrip to 1 um made
   the kick worse (2.016 V). The SR latch pull-down NMOS stayed at 2 um,
   because they hold setb and rstb against the clkd kick.

10.2 Second attempt: a resistor ahead of the clock buffer
   The clk pin now reaches only a poly resistor of about 2.8 kohm, whose
   other end, clki, drives the clock buffer and the reset devices. clki
   peaks at 1.9455 V with a buf_6 on the pin, which itself reaches 1.993 V,
   for 0.1 ns more decision time at ss (1.401 ns). Removing xqa and xqba
   left qb at 2.05 V, because q's rise then kicks the unloaded qb through
   2.4 fF of wiring and the gates of xqbn2 and xqbp2, so the pull-downs
   stay. At ff the worst device read 1.9601 V (xqba) and at ff and -20 C
   1.9676 V with a buf_2 and 1.9762 V with a buf_6 (xbuf1n, clkb).

10.3 Third attempt: balancing loads and slower inner edges
   In 25 hand runs on the extracted netlist, the clkb spike came almost
   wholly from 0.79 fF between clki and clkb, most likely the gate contact
   stubs beside the drain stubs of xbuf1n and xbuf1p. The spike on setb and
   rstb came from clkd through 0.88 and 0.79 fF of wiring, and the spike on
   qb from q. A 5 fF dummy load on qb, equal to q's, removed the qb spike at
   no cost in delay. xbuf2n had no safe width between the two drives: at
   1.5 um clkd fell below vss with a buf_6, and at 2 um clki fell below vss
   with a buf_2. The best set (about 8 fF on qb and clkb, 5.4 fF on setb and
   rstb, xbuf2p 6 um, xbuf2n 2 um) read 1.9493 V with a buf_6 and 1.9529 V
   with a buf_2 at ff and -20 C, at 1.491 ns at ss, and its capacitors do
   not fit the present rows. Cutting the three couplings in the netlist gave
   1.381 ns at ss and about 1.955 V, which points at a routing change:
   clki away from clkb, clkd away from setb and rstb, q away from qb.

10.4 Energy a decision
   The hand breakdown at tt (each device's vdd on its own source, decisions
   2 to 11) gave 0.330 pJ in the clock buffer and rst NOR, 0.218 pJ in the
   first stage, 0.223 pJ in the latch, header and keeper, 0.088 pJ in the set
   gates, 0.128 pJ in the SR latch and 0.052 pJ into the clk pin, 1.04 pJ in
   all against the 0.5 pJ goal. Most of the clock buffer's share is likely
   crowbar current through the 8 um xbuf2p while clkb rises slowly. Every
   change of edge rate tried moved a kick past 1.95 V elsewhere.

10.5 Input-track imbalance
   In the extraction tail1 couples 2.741 fF to inp and 1.246 fF to inn. With
   nominal devices at tt, comparator_memory read 0.065 mV after a 1 and
   0.085 mV after a 0 as drawn, and 0.023 and 0.003 mV with the two
   couplings made equal by hand, so the imbalance shifts the offset by 0.04
   to 0.08 mV against an offset sigma of 3.4 mV. It is stated, not mended.

11 CI time
----------

11.1 A run of 36 minutes
   The first ``.ci/run`` with the IP top took 36 min 24 s and 232
   CPU-minutes on 8 cores. The sampler deck held its 28 idle control lines
   through kit buffers, which took 598 s of a tt run against 340 s with the
   lines tied to ground, with the same 90.3 dB and 1.8414 V, because every
   line now reaches its gates through a poly resistor. The offset deck
   ramped over +-40 mV, where +-20 mV is more than five sigma, and the 30
   samples at tt then gave the same 3.802 mV sigma for 14 CPU-minutes
   against 22. With both changes the ``.ci/run`` of commit aba24a6 took
   22 min 13 s and 132 CPU-minutes on the same 8 cores, which still needs
   about 70 minutes on two.

11.2 A fault that the tracking bench cannot judge
   The planted boost-capacitor fault runs the model at four corners after
   every bench has finished. Caught by the tracking time constant instead,
   it read 4.12 ns at tt against 1.5 ns, but at ss and one more corner the
   weakened switch's step response was no longer exponential, the fit
   stopped with no figure, and signoff counted the fault as not caught
   (``.ci/run`` of commit fe84594). The model's SNDR catches it again.

11.3 A schematic fault on a drawn block
   Once the sampler was drawn, every bench simulated its extracted netlist,
   so the boost-capacitor fault, a change to analog/sampler.spice alone,
   would have changed nothing that a bench runs. The fault now sizes both
   capacitors 4 by 4 um in the schematic and in layout/sampler.py alike, so
   the drawn sampler still matches its schematic, and the model's SNDR
   reads 24.94 dB at ss with it (``signoff sim`` of the model on a patched
   copy of commit 50d78dc).

11.4 Three drawn blocks and four configurations
   With the sampler, the arrays and the drivers drawn, the ``.ci/run`` of
   commit 628d05b took 40 min 55 s and 280 CPU-minutes on 8 cores. The
   array extracts in about 2 s, not minutes, and its fault in 4 s. The cost
   is in every deck that holds sar_core: hand runs of the sampler deck at
   tt took 395 s with the extracted drivers, 276 s with their schematics
   and 112 s with the parked drivers left out and each bottom plate tied to
   vrefmid, with 92.49 against 93.04 dB. sampler.toml runs that deck again.
   Decks that left the parked drivers out, in the sampler's benches and the
   model's sampler run, brought the ``.ci/run`` of commit 4f5664d to
   29 min 48 s and 190 CPU-minutes. A wire from each bottom plate to
   vrefmid stands where the drivers' switches are, an ideal switch between
   blocks, so those decks were dropped and the run time stays over the aim.

11.5 Sparse, and steps no larger than 100 ps
   With the tracking drivers, every deck that holds sar_core ran several
   times slower, and the ``.ci/run`` of commit b3b479d did not end within
   CI's two hours: sampler.toml alone spent 5070 s on its four sampler runs.
   At tt with Sparse, beside four other benches on 8 cores, sampler_sfdr
   took 30 minutes (395 s before the tracking drivers, 11.4), converter and
   model_dc 25, model 18 and dac_drivers 17 (``signoff sim``). Each held
   sample of the sampler deck now takes about 430 timepoints within 10 ns
   of its two edges, with one step in six rejected, and every timepoint
   loads some 420 BSIM4 devices about three times.

   ngspice solved every deck with Sparse. KLU gives the same solution: in
   hand runs at tt, dac_drivers printed the same figures in 6.5 minutes
   against 12.5, converter the same figures in 12.9 minutes, and
   model_steps every step within 0.1 uV in 3.2 minutes against 8.5.
   Outside the edges, the decks' largest step was their print step:
   100 ps in converter and 0.5 ns in sampler_sfdr. At 0.5 ns, converter gave
   the same ten codes and 111.99 against 111.81 uW in 9.7 minutes, and
   sampler_sfdr at 2 ns gave 91.64 against 91.62 dB, the same device
   voltage and 18.2008 against 18.2003 uW in 13.5 minutes. dac_drivers at a
   50 ps step missed edges (1.8598 V and 20.1 uW into the pins against
   1.8436 V and 5.3 uW) and keeps 10 ps. Every deck that holds sar_core
   now solves with KLU; comparator_noise keeps Sparse, which its noise
   analysis needs.

11.6 A fault that stopped the model bench
   The ``.ci/run`` of commit f5da7b3 ran every row in 51 minutes and then
   failed on the planted boost-capacitor fault. With the mended range the
   ramp runs to +-1.26 V, and with the boost capacitors a tenth of their
   size the input reached the top plates so attenuated that the ramp ran
   from code 61 to 962 at tt. Finding the end transitions then raised an
   error that ended the bench before it printed sndr, so signoff saw no
   value at tt, ss and ss_hot (50.62 dB at ff) and counted the fault as
   not caught. The model bench now leaves the range figures out, with
   their reason, when a ramp misses an end code, and the sine's figures
   stand: 26.92 dB at tt with the fault (``signoff sim`` on a patched copy).

12 Drawn sampler, array and drivers
-----------------------------------

Each figure below is from ``signoff sim`` of the named bench at the named
corner, or from ``signoff extract``, on the tree where that block was being
drawn, before commit 50d78dc brought the three together.

12.1 Shared drains on the turn-off device
   The first sampler layout drew xofp1 and xofn1 as eight fingers that
   shared their drain columns. The SFDR held at every corner, but the
   device voltage at ss rose to 1.9665 V on xofn1 against 1.9355 V for the
   schematic. The drain junction to the p-well is a gatep-to-midp
   capacitance that holds gatep - midp down while off pulls midp low, and
   shared drains gave about half of the schematic's junction. With the
   wiring capacitance removed from the extracted netlist the figure rose to
   2.007 V, and with only the xof drains given the schematic's junction it
   fell to 1.933 V. The fingers are now drawn in pairs about a shared
   source, so each drain is an outer column of its own, and ss reads
   1.9254 V.

12.2 MIM plate clearance in Magic
   Magic's rule capm.11 flags any met3 edge within 1.34 um of a capm, even
   met3 of the same net reached through a stub; only met3 continuous with
   the plate is exempt. The array's bottom-plate channels therefore sit
   1.4 um from every capm, and the gaps beside the two centre columns are
   wider than the others.

12.3 Equal coupling from the top-plate straps
   Magic counts about 0.36 fF from each met4 strap to its own unit's plate.
   Had some bits' units coupled 0.1 fF more than others, the DNL would have
   lost about 0.3 LSB. The row gaps under the straps are left open and the
   plates of one bit are joined only by 0.3 um links at their edges, so the
   extracted coupling of every unit lies between 0.347 and 0.382 fF.

12.4 Driver settling behind its own wiring
   The first drawn dac_driver_256 missed dac_settling at ss with 0.591 mV
   against 0.59 mV. ngate rises slowly through a 0.42 um PMOS on purpose,
   so about 10 fF of wiring on it cost a large part of a nanosecond.
   Removing single nets' capacitors from a copy of the extracted netlist
   showed ngate to matter most. The nor gate moved above the pull-down,
   each spine sits near the mean of its pins and the MIM loads jog on met4
   to their landings, which gave 0.084 mV at ss.

12.5 set_in beside bit_in
   driver_voltage_cold read 1.9507 V on xdrvn7.xbbp: bit_in went about
   50 mV below ground as the set_in spine, which ran beside it for about
   7 um with 0.42 fF between them, fell. The set resistor is mirrored so
   that the two driven ends face each other and the spines stay at least
   2 um apart. The coupling fell to 0.11 to 0.21 fF and the figure to
   1.9488 V.

12.6 Pin loads of the drawn blocks
   With the sampler and the drivers extracted, pin_loads read up to
   24.3 fF on sample, 42.6 fF on set and 9.0 fF on bitp and bitn, where the
   flow's constraints held 15, 32 and 4.2 fF, and pin_load_cover read 2.135
   at ss_hot (``signoff sim`` at each corner on commit 50d78dc). The input
   resistors' bodies and the drawn wiring ahead of them are now counted. The
   constraints take the new loads with about 10 % over them, and the routed
   logic keeps 0.341 ns of setup slack with no transition or capacitance
   violation.

12.7 NPC around poly contacts
   The kit's periphery rule licon.15 asks npc to enclose every poly licon
   by 0.1 um; the KLayout deck that sign-off runs does not check it. In the
   sampler the npc over each row of gate contacts reaches 0.105 um past the
   licons' far edge, and each resistor head's licon stops 0.08 um short of
   the poly's end, so npc encloses it by 0.175 um. layout/sampler.py checks
   the rule on its merged npc and writes no GDS that breaks it.

13 Input range
--------------

13.1 Full scale short of +-1.2 V
   With top-plate sampling every capacitance on a top plate holds the
   sampled input, but the DAC moves the plate only through its 511 switched
   units, by 0.6 V a side. Full scale was therefore 1.2 V times 511 over 512
   plus the plate's unswitched parasitic, about 9 units at tt and 11 at ff:
   +-1.179 V at tt and +-1.175 V at ff. A 0 dBFS sine clipped by about 9 LSB,
   and the sndr row, held at -0.5 dBFS, could not see it. At tt the model's
   end transitions lay at -1.17871 and +1.17886 V, 19 mV inside those of an
   ideal quantiser, its sndr read 45.29 dB at 0 dBFS against 60.44 dB at
   -0.5 dBFS, and the converter gave codes 1023 and 0 for +-1.1895 V, 5.49
   LSB from the line of its eight inputs (``signoff sim`` of model and
   converter at tt on commit 8ca6211).

   No change to the parasitic can mend this while every bottom plate sits
   at a fixed level during tracking: the switched capacitance is always
   less than the capacitance that holds the input, and even with no
   parasitic the dummy unit leaves 0.2 % against a three-sigma comparator
   offset of 0.9 %. A wider swing would need references beyond vref and
   ground.

13.2 Bottom plates that track the input
   The plates of bits 4 and 2, 20 units a side, now follow the input while
   the sampler tracks, through two small NMOS on the sampler's boosted gate
   (xtkp4 and xtkp2), and their drivers park them at vrefmid after the
   hold. They hold none of the sampled charge, so the held difference is
   the input times one less their share (3.835 % at tt) while the DAC still
   spans all 511 units, and full scale becomes about +-1.226 V at tt. Whole
   bits were taken, so the array, its layout and its binary weights are
   unchanged, and a mismatch of those bits moves only the gain. The tracked
   plates fall from the 0.9 V common mode to 0.6 V at the hold and would
   pull the top plates' common mode down by 11.5 mV, so the plates of bits
   3 and 1, 10 units a side, are grounded while tracking and rise by 0.6 V
   at the hold, which lifts it back by as much. The model carries the share
   as its equation gives it, from the measured steps of bits 4 and 2.

13.3 Release against the boosted gate
   The drivers of bits 4 to 1 must let go of their plates before the
   sampler's gate boosts, or a tracking switch would see the boosted gate
   against a plate held at vrefmid, up to 2.6 V. They must park the plates
   only once the sampler's switches are open, or part of the share would be
   lost as an error that follows the input. The sampler therefore makes one
   signal, tracking, high from two gates after sample rises until holdb,
   delayed by about 26 kohm and 20 fF, falls. Each of those drivers opens
   its vrefmid path while tracking is high, and the grounded plates get an
   NMOS of their own on tracking (13.7 gives the form that stands).

13.4 A delay in every driver
   The first release gave each of the eight drivers its own delay from
   sample. A minimum inverter into 80 fF raised the drivers' power from
   27.1 to 37.5 uW in the converter at tt, all of it in charging those
   capacitors. Three PMOS and three NMOS in series into 20 fF cost less, but
   with the drivers drawn they read 2.23 V across xdlp3 at ff, 1.9 V and
   -20 C: the stacks' inner nodes float between edges, and sample's edges,
   filtered by only 3 to 5 kohm so that setb could fall before the boost,
   kicked them past the rails. A nand whose bitb toggled with set low left
   its inner node floating as well (xgpn1, 2.11 V). The converter read
   117.85 uW at tt against 120 uW, and the eight drivers' inputs put 137 fF
   on sample, where the flow placed a clkbuf_16. The sampler's one tracking
   output replaced the eight delays, and the drivers no longer touch
   sample.

13.5 tracking's edges beside set_in
   With the nor on set_in and tracking, setb moved with tracking while set
   was steady, and xsbn1's overlap coupled that edge into the filtered
   set_in, which fell 55 mV below ground at ff, 1.9 V and -20 C (xsbp1,
   1.955 V, dac_drivers with those drivers as schematics). tracking's rise
   also lifted setb above vdd through xsbp2. Those drivers now buffer set
   twice and feed the nand and the nor from the buffered copy, so set_in
   reaches one inverter alone, setd carries 10 fF of MIM, and the sampler
   lets tracking fall through a minimum NMOS, slowly, since its fall is not
   timed. A MIM capacitor on setb as well slowed its rise through the two series
   PMOS so much that, with the drivers drawn, the grounded plates floated
   between tracking's fall and the vrefmid switch's turn-on and were kicked
   to 2.13 V across a driver device at ff, 1.9 V and -20 C; that capacitor
   went, and the series PMOS are twice the minimum.

13.6 Drivers' bench from floating plates
   The drivers' bench now tracks its input before the forced conversion.
   Its operating point left the floating top plates near 0 V, so the first
   tracking step was 1.4 V in about a nanosecond, which kicked the parked
   plate of bit 8 to 0.73 V and setb of its driver to 1.965 V. A
   conversion leaves the top plates near the common mode, so the bench
   starts them at 0.9 V and the first step is the 0.5 V of a real one.

13.7 The nor's chain at ff, 1.9 V and -20 C
   With every driver drawn, the drivers of bits 4 to 1 read 1.9722 V
   across xgnp2 and 1.9704 V across xgpn1 in dac_drivers at ff, 1.9 V and
   -20 C against 1.95 V, where the parked drivers read at most 1.946 V
   (``signoff sim`` of the extracted blocks). setb came three gates after
   set_in while the nand's pgate came one gate after it, so the pull-up
   turned on while the vrefmid switch still conducted and the plate
   snapped to vref once it let go, kicking gnm to 1.961 V; at the end of
   a conversion the plate floated between xpd's turn-off and the late
   setb and snapped to vrefmid, kicking pgate to 1.966 V. The buffered
   set's sharp edges lifted setd over vdd by Miller coupling (1.9585 V),
   and tracking, held low through a minimum NMOS, dipped to -60 mV as
   every set and bit fell, giving xsbp2 1.9603 V. Those drivers now keep
   the logic of the parked drivers whole: setb is the inverter of set_in
   again, and a second lvt switch, xpark, in series with the vrefmid
   switch opens the vrefmid path while tracking is high. Its gate, held,
   is tracking inverted by a pair of twice the minimum in the cell. The
   sampler holds tracking low through 1 um, and later 2 um (below).

   The first cut gave xmid and xpark twice xmid's width, which read
   1.9599 V (``signoff sim`` at ff, 1.9 V and -20 C): the wider xmid
   lifted the plate faster at the end of a conversion and kicked pgate,
   and tracking's rise kicked held over vdd through xhp and xhn. xmid
   went back to its width in the parked drivers, so the path to vrefmid
   is 1.5 times theirs, and held got 10 fF (1.9548 V), then 20 fF
   (1.9559 V, now on xhn as the plate's rise lifted held through xpark
   while setb's rise beside it on both channels lifted it first). held's
   tracks moved away from setb's and beside ngate's, which falls then,
   and pgate got 10 fF, which bitb's and the plate's rise kicked: 1.9496
   V at ff, 1.9 V and -20 C, on xbbp and xbbn of bit 2 and xhn of bit 4.

   At ff, 1.9 V and 105 C the same drivers read 1.9518 V on xhp: tracking,
   held low through the 1 um NMOS, still dipped 52 mV below ground as every
   set and bit fell at the end of the conversion, through the drivers'
   wiring beside the driven ends of their resistors. The sampler's xtkin
   is now 2 um, as wide as xtkip, drawn as two fingers. That held the dip
   (xhp 1.9399 V) but let tracking fall in 0.2 ns at the hold, which
   pulled bit_in of bits 4 and 2 43 mV below ground through 0.32 fF of
   wiring while held's rise lifted bitb to 1.916 V through the parallel
   met4 of their loads: 1.9586 V across xbbp and xbbn at ff, 1.9 V and
   -20 C. bitb's load now lands two lanes or more from held's, as setd's
   once did from bitb's, and the nor's PMOS in the sampler were narrowed
   so that trkb rises and tracking falls more slowly: at 1 um they read
   1.9515 V at ff, 1.9 V and -20 C and 1.9502 V at 105 C, on the same
   devices, and they are now the minimum, 0.42 um.

   The slow trkb and the 1.5 times slower path to vrefmid delay the
   parking: at ss held rises 5.9 ns after sample falls (3.9 ns at tt), and
   about 7 ns after it, when D9 is taken, the plate of bit 4 is still
   0.47 V above vrefmid for a +1.0 V input, 15.6 mV on the held difference
   (hand runs of a timing deck at tt, ss and ff, not kept). That error
   follows the input, so it cannot turn D9's sign, and the plates have
   settled for D8 a period later; the converter's DC error at ss reads
   0.382 LSB in the .ci/run of commit 04671f3.
