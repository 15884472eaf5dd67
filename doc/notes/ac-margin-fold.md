# Loop margin folded into 0 to 360 degrees

The first ac benches folded the phase margin into 0 to 360 degrees. A loop 20 degrees past
-180 at crossover then printed 340, which passes a row of at least 55 degrees, and a loop with
positive feedback at DC printed a margin as well.

- Cause: the margin was taken as 180 plus the unwrapped loop phase at crossover and then
  wrapped upward until it was positive.
- Fix: benches/ac_1v0.sp and benches/ac_0v5.sp fold the margin into -180 to 180 degrees, and
  void the run when the loop phase at 1 mHz is more than 30 degrees from 0 or when the loop gain
  never falls through 0 dB. Both benches carry the same LOOP MARGIN lines.
- Test: tests/test_decks.py splices those lines into tests/cases/loop_margin.sp, a loop of three
  known poles. A stable loop prints its analytic margin (51.9 degrees) within 0.3 degrees, a
  loop with two poles at 1 kHz and a gain of 1e5 prints -65.3 degrees (the old fold printed
  294.7), and a loop with positive feedback or without a crossover gives no figure.
