Benches that broke on the extracted core
========================================

Moving the macro's rows from the schematic core to its extraction broke four bench details.

- The whole bench probed the tail node and the tail's Vdsat by their schematic names. The
  extraction is flat and renumbers devices, so the probe voided the run. The bench now prints the
  tank's lowest node only. The extraction keeps the tail net as xcp_tail, and the tail margin of
  DR9 was taken once from a band run with that net saved (design review table, DR9).
- The whole bench took the divide ratio over the last 40 ns, which holds only two divider edges
  below about 400 MHz. The span is now 100 ns.
- The bias bench counted reference current "before enable" up to the midpoint of the 100 ps
  enable edge, and the faster reference already conducted 1.02% of its final current there. The
  window now ends where the edge begins.
- The noise bench's first operating point did not converge on the extracted core: gmin and
  source stepping failed and the transient fallback ran for over 15 minutes. The cause was the
  divider's floating TSPC outputs, not the extraction (design note 'Noise bench without an
  operating point'), and the bench now takes about a minute.

Runs: the sign-off run of ``make test`` before and after each fix, extracted core.
