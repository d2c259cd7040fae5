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

2 Sampler
---------

2.1 Charge injection of a wide switch
   A 40 um switch, sized for on-resistance alone, injected a signal-dependent
   charge on the top plates that cost more SFDR than its low resistance won.
   The switch is 10 um. A fit of the tracking lag of that first cut gave a
   time constant of 1.23 ns at ss_hot against the 1.5 ns budget. No bench
   prints it yet, and the turn-off change of 2.2 lowers the boost by 20 to
   25 mV, which a second fit put at 2 % more.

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

6 Simulator tolerance
---------------------

6.1 Sampler deck reltol
   A 68 dB spur on a 1.2 V peak is 0.24 mV, finer than the default reltol
   resolves, so the sampler deck sets reltol=1e-5. Run at tt against
   reltol=1e-6 (``make reltol``, 2026-12-25), the sampler of 2.2 gave
   88.37 dB and 1.8471 V against 88.42 dB and 1.8475 V. The first cut gave
   87.30 dB and 1.9396 V against 87.29 dB and 1.9395 V. The tighter run takes
   3 minutes against 2.
