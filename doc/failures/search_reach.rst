Search reach at the top of the range
====================================

The model bench searches every target from 600 MHz to 1200 MHz in 25 MHz steps on the model
fitted at each corner. At tt, ss_hot and ff_cold every target lands at least 10% of its band's
width inside the chosen band. At ss_cold the search for 1200 MHz keeps code 15, and 1200 MHz
lies 1.7% of the band's width below the band's top edge, against the 5% that the search margin
asks for. The figures are from the model bench runs at each corner (model fitted to the
extracted core), before the sign-off run.

The cause is the top of code 15 at ss_cold, 1208 MHz in the model bench's transistor points
(1209.5 MHz in the sign-off run's band bench). Code 15's band is 283 MHz wide there, so 5% of
margin needs about 1214 MHz. The search itself cannot help, because no code lies above 15. At
ss_cold the search also raises range_error for targets from 1100 MHz up, because the count at
code 15 with vctrl at vdd/2 is below the target. That flag is correct, and the code it keeps is
still the best one.

Attempts
--------

No attempt was made on this row alone. The three recorded attempts on the top of code 15 (design
notes 'Band reach short of the plan' and 'Code 0 too high at ff_cold') are the attempts for it:

1. The drawn core at x = 3/5: 1209.5 MHz at ss_cold. Missed.
2. A longer common-gate gyrator device: the top held, but the tank lost its headroom at ss_cold.
   Rejected.
3. A narrower cross pair: about 1253 MHz at ss_cold, which would meet this row, but f(0, 0) at
   ff_cold rose by 8 MHz to 562.5 MHz at a time when the 20 mismatch samples there already
   reached 594.2 MHz against the specification's 600 MHz. It is an estimate on the resized
   extraction, made before the varactor gate bias changed (the samples now reach 581.3 MHz),
   and was not redone since. It needs a new layout and was not taken.

The row stays on the pending list with its best figure, one target of 25 within 5% of its band's
edge.
