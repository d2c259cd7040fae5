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
