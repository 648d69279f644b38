The cal bench over its time budget
==================================

The cal bench should take about 10 CPU minutes a corner, so that continuous
integration stays under 30 minutes on 8 cores. Its first runs took 12.5
(tt), 13.8 (slow_cold) and 15.8 (fast_hot) minutes on the schematic and 18.5
minutes at tt with every block drawn, on a machine shared with other runs
(``signoff sim signoff/qbpf.toml cal --corner CORNER --samples 0 -j 1``, with
osc read as the outputs' differential envelope against 30 mV before the
detector was in the filter). With the detector in the filter the
calibration report's runs, three at once, took 24.4 minutes at tt and 22.4
at fast_hot (``python3 tools/calibration.py --parts corner --jobs 3``).

Cause. Each trial is its own transient of 0.52 us (a 20 ns hold and the
wait W of 0.5 us) at 20 ps steps with the trapezoidal rule, 26,000 steps,
and takes 2.2 to 2.5 minutes when osc stays low. A trial that trips runs its
last few hundred nanoseconds in a large limit cycle, where the Newton
iterations multiply: 2.8 minutes one fine code past the onset and 4.5
minutes four fine codes past it (the coarse trip at tt, drawn). A run needs
five to seven trials: one or two coarse codes, two fine codes below the
onset after the kick's offset, the onset itself and the trip, less the ones
that the coarse walk has already run (a trial at a code is run once). The ac
search takes 1.3 to 1.7 minutes.

Fix, in part. The trials cannot be shortened without changing what they
judge: W is the logic's wait, the two fine codes below the onset are what
catches a detector stuck high (design review R23), and the coarse trip's
limit cycle is what cal_vce judges. So the bench now runs the code that its
walk tests next beside the one it asks for, where that code lies no more
than two fine codes past the onset after the kick's offset (a code that
trips harder runs long in its limit cycle and would hold the pair back); a
trial that the walk never asks for counts in no figure. At tt with every
block but the tank and the detector drawn (``signoff sim signoff/qbpf.toml
cal --corner tt --samples 0 -j 1``, beside six other runs on 8 cores) the
run took 19.7 minutes of wall time, against 24.4, with the same figures
(landed fine code 129, Q 40.11, trip +1 fine code, largest Vce 1.11 V): eight
trials run for the six that the walk asked for, 33 minutes of simulator
time in all. The wall time still lies over the budget, and continuous
integration with it runs over 30 minutes on 8 cores; signoff/pending lists
this as cal_time. Steps of 25 ps were not tried.
