.. ============================================================================
.. README.rst  --  output sampling instant of the benches' ADC
.. ============================================================================

==================================
Breqo ADC sampling instant records
==================================

These are runs made outside CI, each with ``signoff sim signoff/breqo.toml
BENCH --corner CORNER --out FOLDER`` on the view of every sign-off bench
(biquad 1 and the OTAs extracted, the rest schematic, view E of the
datasheet). The run folders were outside the project and are not kept. Each
figure below is copied from the post-processing output of its run.

1 ADC opening 6.5 ns after the rising clock edge
================================================

The response bench was run at the three corners with the ADC phases of the
earlier fixtures: connected 10 ns after the falling clock edge and opened
6.5 ns after the rising edge. Its figure gain_adc_db reads the output where
the ADC phase starts to fall (at 99.9% of its swing, 16.50 ns into each
period), while gain_db reads it at the benches' fixed instant of that time,
2 ns before the rising edge.

==========  ============  ================  ============
Corner      gain_db (dB)  gain_adc_db (dB)  Limit (dB)
==========  ============  ================  ============
tt          20.0892       20.5015           19.5 to 20.5
slow_cold   20.1200       20.6261           19.5 to 20.5
fast_hot    19.8320       20.4976           19.5 to 20.5
==========  ============  ================  ============

At the ADC's instant the output still carries the kick of biquad 2's P2D
switches, which open 4.3 to 5.7 ns after the rising edge. Read at the
middle of the phase's fall instead, half a nanosecond later, the tt record
gives 20.861 dB, because the output then carries the kick of the ADC's own
switch as well.
