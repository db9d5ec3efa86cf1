.. ============================================================================
.. README.rst  --  fast_hot time-step failure and its remedy
.. ============================================================================

Time-step limit at fast_hot
===========================

At fast_hot (ff MOS, 85 C, 1.26 V behind the 1 Ohm supply) ngspice stopped
with "timestep too small" at node vdd at a rising clock edge. A maximum time
step of 5 ns on every transient bench lets the whole record run. The bench
keeps its 1 Ohm supply and 1 ns clock edges. The cause inside the model was
not pinned down: a floating-point trap preloaded into ngspice pointed at a
MOS instance whose evaluation gave a NaN, but the instance and the bias at
which it happened were not recorded.

The runs below are signoff's 150-period ring-down deck of the circuit of the
last landed CI (two clkgens), run by ngspice outside signoff with only the
`tran` line changed (scratch folders build/fh in a separate work tree, not
committed). Times are on a loaded machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step limit
     - f0 biquad 1 / 2 (kHz)
     - Q biquad 1 / 2
     - Time points
     - Run time (s)
   * - tt
     - none
     - 399.8580 / 399.8559
     - 6.4579 / 6.4579
     - not recorded
     - 305 in the CI run
   * - tt
     - 5 ns
     - 399.8575 / 399.8539
     - 6.4577 / 6.4578
     - 21,887
     - 623
   * - tt
     - 2 ns
     - 399.8524 / 399.8538
     - 6.4574 / 6.4577
     - 27,888
     - 625
   * - fast_hot
     - none
     - stopped at 2.34 us
     -
     -
     -
   * - fast_hot
     - 5 ns
     - 399.5689 / 399.5630
     - 6.4056 / 6.4055
     - 22,908
     - 541
   * - fast_hot
     - 2 ns
     - 399.5636 / 399.5575
     - 6.4052 / 6.4052
     - 28,545
     - 717

The 5 ns limit moves the typical f0 by 0.0001% (biquad 1) and 0.0005%
(biquad 2), inside the 0.02% allowed. The committed benches run with it at
every corner; their figures are in ``signoff run``.
