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
switches, which open 4.8 to 5.7 ns after the rising edge on clkgen's own
bench (runs/clkgen), and reads about 5% high at tt. Read at the
middle of the phase's fall instead, half a nanosecond later, the tt record
gives 20.861 dB, because the output then carries the kick of the ADC's own
switch as well.

2 Attempt: ADC opening 50 ns after the falling clock edge
=========================================================

The ADC phases were then set to connect the ADC 10 ns after the falling
clock edge and to open it 50 ns after that edge, 33.3 ns before the next
rising edge, and every whole-filter bench read the output where the ADC
phase starts to fall (143.33 ns into each period). The response runs below
were made with these phases before the benches' fixed instant was moved
there, and their records were post-processed again with the present
scripts.

==========  ============  ================  ========  ================
Corner      gain_db (dB)  gain_adc_db (dB)  mask_db   reject_1m_db
==========  ============  ================  ========  ================
tt          20.0076       20.0091           0.0678    44.6528
slow_cold   20.0216       20.0234           0.0352    44.6549
fast_hot    19.9884       19.9890           0.0836    44.6363
==========  ============  ================  ========  ================

The ADC's reset load pulls the output towards zero when it connects, and
the output recovers over the next few tens of nanoseconds. Fitted at other
instants of the same tt record, the gain at 400 kHz reads 19.953 dB 140 ns
into the period, 20.008 dB at the opening and 20.103 dB 175 ns into it, just
before the rising edge. The ADC therefore takes the output about 1% below
the level that it would reach by the end of P2. The kick of its own opening
has decayed to about 0.16% of the signal 175 ns into the period (20.103 dB
against 20.089 dB in the record of section 1, where the ADC stays connected
to the end of P2), before P2D falls.

The clean-clone CI of commit 58a80aa, with this timing, met every row, but
the recovery from the ADC's connection is not linear, and IM3 read -65.77,
-56.45 and -68.78 dBc at tt, slow_cold and fast_hot, 1.45 dB inside the row
at slow_cold (-82.5 to -71.3 dBc in the CI of commit 7d888a1, read at the
end of P2). The table below gives IM3 fitted at other instants of that CI's
slow_cold record.

==========================  ===========
Instant into the period     IM3 (dBc)
==========================  ===========
120 ns                      -34.13
130 ns                      -43.08
140 ns                      -52.70
143.33 ns, the opening      -56.45
==========================  ===========

The model bench at tt, run with this timing, put the model 0.007% below the
transistors in the pole frequency of biquad 1 and 0.004% above them in that
of biquad 2.

3 Attempt: ADC opening 70 ns after the falling clock edge
=========================================================

The response bench was also run with the ADC opening 70 ns after the
falling edge, 13.3 ns before the rising edge, and the benches' instant moved
with it. The output has recovered further from the ADC's connection there,
so the gain at the opening reads closer to the end of P2, and the IM3 bench
at slow_cold read -70.90 dBc.

==========  ================
Corner      gain_adc_db (dB)
==========  ================
tt          20.0714
slow_cold   20.0780
fast_hot    20.0417
==========  ================

The ADC's own opening kick, about 3% of the signal half a nanosecond into
the phase's fall, has not decayed when P2D falls 17 to 19 ns later. Fitted
175 ns into the period, the tt record reads 20.123 dB against 20.089 dB in
the record of section 1, so C and E of biquad 2 would sample the output
0.4% high. The passband shape moved from 0.068 dB to 0.153 dB at tt. This
timing was not kept.

4 ADC opening 60 ns after the falling clock edge
================================================

The ADC phases now connect the ADC 10 ns after the falling clock edge and
open it 60 ns after that edge, 23.3 ns before the next rising edge, and
every whole-filter bench reads the output where the ADC phase starts to
fall (153.33 ns into each period). The IM3 bench at slow_cold and the
response bench at tt were run with this timing first.

=====================  ===========  ================  ========
Run                    IM3 (dBc)    gain_adc_db (dB)  mask_db
=====================  ===========  ================  ========
im3, slow_cold         -65.87
response, tt                        20.068            0.0668
=====================  ===========  ================  ========

At the opening the tt response record reads 20.067 dB, about 0.25% below the
20.089 dB that the record of section 1 reaches 175 ns into the period, where
the ADC stays connected to the end of P2. Fitted 175 ns into the period, the
tt response record reads 20.108 dB against 20.089 dB in the record of
section 1, so the ADC's opening kick has decayed to about 0.2% of the signal
before P2D falls, close to the 0.16% of the 50 ns timing, while IM3 at
slow_cold gains 9.4 dB on it. The figures of every row with this timing are
those of the CI that the README names.

The ring-down at ss, 85 C and 1.14 V is the corner crossing of ``make
crossing-ringdown`` (runs/crossings/ringdown_slow_hot_low.txt).
