# Duty bank run stopped at ff

The droop bench's duty step run stopped at ff with "Timestep too small" at 0.274 ns, naming `vdd_core`, on the first hand-made bank (commit 7f94b46). The run stopped on a falling edge of the bank's clock, as the rank-2 output nodes started to float with their clock devices off. The tt and ss runs of the same commit finished.

Cause: the stack nodes of the single-phase flops and keepers (between the clock device and the data device) had no capacitance but the devices' own, and at -40 °C their leakage is tiny, so they float with almost nothing to hold them. The solver could not settle them while the clock edge coupled into them.

Fix: every internal node of the bank has its `{cwire*cscale}` wiring capacitance, as the TSPC divider's nodes do. A deck cut from the failing run then passed the edge, and the whole droop bench finished at ff, tt and ss.
