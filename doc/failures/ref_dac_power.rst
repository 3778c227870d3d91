Reference and DAC power
=======================

The architecture's power split gives the reference and band DAC 0.5 mW at code 15, tt. At
code 15 the DAC drives 50 elementary pfets of 7.4 uA into the vn diode, and that current is
fixed by the consumers: the diode holds four consumer units against 54 in the core, so the DAC
carries 1/13.5 of the core's bias current. The rest is the reference's two branches, the DAC's
own diode and its settling replica.

============================== =========== ============ =========== ==================
Design                          iref        unit at 15   Power       Diode units
============================== =========== ============ =========== ==================
First cut                       41.4 uA     63.1 uA      422 uW      2
Second pass                     39.8 uA     64.1 uA      409 uW      2
Re-centred for the drawn core   59.2 uA     87.0 uA      928 uW      4
With the reference filter       59.5 uA     87.0 uA      931 uW      4
============================== =========== ============ =========== ==================

Runs: the bias bench at tt, code 15 on each design's reference and DAC schematics (the first
three from the committed sources of each pass, netlisted and run in one scratch folder with the
same bench deck; the last from ``signoff sim signoff/plavix.toml bias --corner tt --at
code=15``).

The first two passes met the budget but missed the frequency plan. Each later step bought a
budget that the power split now pays for:

- The drawn core runs 17% slow on its wiring capacitance (design note 'Extracted core runs 17%
  slow'), so every consumer unit needs 36% more current for the same top frequency, and the DAC
  current follows.
- Four diode units instead of two took the DAC's part of the mismatch spread from 2.3% to 1.4%
  (design note 'Mismatch spread of the common bias'), and double the DAC current.
- Half again the reference current keeps the reference and DAC inside the 60 ns of the
  start-up split with the larger gate area (design note 'Band DAC settling at ss_cold').

Going back to two diode units would save about 0.33 mW and give back the 0.9% of sigma, which
the spread cannot spare (3.0% at code 0 against the plan's 2%). The power budget is therefore
left unmet with 0.93 mW. The macro as a whole takes 11.5 mW against the 18 mW budget and the
20 mW limit (whole bench, tt, code 15, extracted core).
