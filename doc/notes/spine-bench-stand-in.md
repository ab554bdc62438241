# Spine bench measured a stand-in

When the measurement library moved to `benchlib/`, the spine bench kept importing the oscillator's code search by its old name inside `try`. The import failed, the bench caught the `ImportError`, and it drove the spine from kit inverters on a clean source. Every corner's log said so, but the figures were judged as the product's, and `duty_low` left the pending list at 49.1 / 50.1 / 48.4 % (tt / ss / ff) on that stand-in.

Cause: an optional import with a fallback source in a sign-off bench, so a broken import degraded the bench instead of failing it.

Fix: the bench imports `benchlib.dcotune` directly, has no other source, and stops before any run when `spice/dco.sp` or `spice/spine.sp` is missing (`tests/test_spine.py` runs it on a copy without `spice/dco.sp`). It prints the band and fine code it runs at and reads each duty over 8 periods after 10 settled ones. `duty_low` went back on the pending list until the duty-cycle corrector was built.

Driven by the DCO again, `signoff sim signoff/pll.toml spine --corner tt` (transistors, schematic, 20 seeds, 1 ps steps) gave a duty of 45.05 % low and 56.60 % high. At 4.0 GHz (band 39, fine 65) the seeds spread with a sigma of 1.93 % around 50.83 %, of which the spine's own share is 1.06 %. At 2.0 GHz (band 10, fine 60) the sigma is 1.22 % around 50.49 %. The bench took 33.3 CPU-minutes at tt.
