khn_biquad — cases from the second review of the plan
=====================================================

Cases found by reading the plan and the specification, each checked here by the shortest run
that shows it. Each entry says, in brief, what the case was, whether it held for the plan, and
what now guards it.

1. No row saw the HP or LP passband
-----------------------------------

Held for the plan. HP was judged only by an upper bound at 5 kHz and LP not at all, so an HP
output that passed a tenth of its signal (or none), or a dead LP mirror, would have met every
row. The ac bench now prints ``hp_2m_db`` (HP at 2 MHz, ideal +0.3 dB) and ``lp_5k_db`` (LP at
5 kHz, ideal 0 dB), and the project's configuration holds both within ±2 dB at every corner
(rows ``hp_passband`` and ``lp_passband``). The HP row failed on the first full run (−4.2 to
−5.7 dB, from the splitter's mirror pole near 1 MHz); after the splitter's mirror was rebuilt it
reads −0.22 to +0.99 dB and LP +0.05 dB at every corner (the sign-off run named in the README).

2. The wake bench could pass with a bias current still 5 % from final
---------------------------------------------------------------------

Held for the plan: the bench watched only I(VDD) and the three load currents, and a splitter or
OTA tail error is hidden from those by the matched sinks and balanced outputs. The wake bench
now applies the same ±1 % settling test to each khn_bias output (IB_SPLIT, IB5, IB3, IB_HPSUM),
the splitter's input branch and both OTA tails, and reports the latest time of all of them.
