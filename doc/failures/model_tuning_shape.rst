Model tuning shape between the band edges
=========================================

The first fit used the planned points only: codes 0, 5, 10 and 15 at vctrl = 0, vdd/2
and vdd, and code 7 at vdd plus and minus 0.09 V. Three vctrl points a code cannot fix the width
of the varactor's tanh. The least-squares fit ran off to a width of several volts with the
midpoint outside the supply, so the tuning curve came out nearly straight. It still met the
3% agreement row at every corner, because the held-out band edges sit at the same vctrl values
as the fit.

The transistors tune along an S curve: at tt, code 0 moves from 454 MHz at vctrl = 0 to only
460 MHz at vdd/4, then to 530 MHz at vdd/2 and 611 MHz at 3 vdd/4 (band bench at all 16 codes
and five vctrl points, tt, extracted core). Against that run the straight fit was 6.2% off at
vdd/4 and 5.2% off at 3 vdd/4, although it was within 1.6% at the three points it was fitted
on. A loop designed from that model would get the wrong gain near the middle of the band.

Fixed in the fit bench. Codes 0 and 15 at vctrl = vdd/4 and 3 vdd/4 join the fit points, the
tanh's midpoint is held within the middle half of the supply and its width between 0.1 V and
1 V, and code 7 at vdd/4 and 3 vdd/4 is a third held-out set, printed as
agree_quarter_error_pct. Refitted on the same tt points, the worst error at the quarter points
fell to 1.9%, with a width of 0.28 V, and the error at the other points stayed within 1.9%.
Four more runs a corner cost about 45 s of CPU time each.
