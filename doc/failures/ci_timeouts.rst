Sign-off runs timed out on a loaded machine
===========================================

CI on a fresh clone of the release with the crossing row and the datasheet's operating
conditions failed after 4268 s: ``make signoff`` ended with an error because a configuration
did not end in PASS or OPEN. The part of that log on record does not name the check. A whole
``signoff run signoff/plavix.toml`` on this machine then ended SIGNOFF FAIL with the cause: the
flow bench's command had not finished after its 15-minute time-out and the noise bench's
ngspice run not after its 20 minutes, so the four flow rows and phase_noise_hold gave no value.
Every other row was measured.

Cause: the spec phase is bound by CPU time, and its runs are started in the order of the
specification's rows, so the flow and noise runs start while the model bench runs its four
corners side by side. Sign-off counts each model corner as one core, but each ran eight ngspice
processes, 32 in all, and the load stood at about 36 on 8 cores for the model's 17 to 19
minutes. A one-thread run beside it got about a fifth of a core. In the passing CI run before
(3332 s in all) the same runs took 12.8 minutes (flow) and 15.6 minutes (noise); the failing
one took 28% longer in all.

Fix, in three parts, none of which changes a bench's resolution or a row:

- The model bench runs four ngspice processes a corner (16 in all), so that the runs beside it
  keep a share of the machine. Its figures at tt were unchanged (model bench, tt).
- The sign-off configuration runs ngspice with the KLU solver, about a fifth less CPU time on
  the model and start-up decks (model bench at tt: 19.4 CPU-minutes against 24.9). In the whole
  run above, 226 of the 228 figures that both runs gave were equal to the last digit printed;
  the current with en low at tt moved from 8.405 to 8.413 nA and the filter's corner at ss_hot
  by 6 ppm. The noise deck asks for Sparse 1.3, as ngspice 45 runs no ``.noise`` with KLU.
- The time-outs that the configuration had set below signoff's own 30 minutes (15 for the flow,
  20 for the noise and model benches) are gone. They judged no figure; they made a row's result
  hang on the machine's speed. The budget for the longest process stays in the design plan and
  on the pending list (ci_time_budget).

CI on a fresh clone with the three parts passed in 2142 s (spec phase 1836 s, faults 209 s).
All 234 values of its sign-off table were made, and all but the two above equal those of the
passing CI run before the change. Its longest runs were the noise bench and the model bench at
ff_cold, 11.0 minutes each, and the flow 7.9 minutes.
