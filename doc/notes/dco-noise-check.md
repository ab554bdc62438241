# DCO figure of merit and a noisy transient of the ring

## Figure of merit
The model bench now prints the DCO's free-running L(1 MHz) from the model (`dco_l1mhz_dbc`, thermal and flicker by device), the supply current of the ring stages alone at the 4.0 GHz code (`dco_ring_current_ma`) and the figure of merit

    FoM = L(1 MHz) + 10 log10(P / 1 mW) − 20 log10(f0 / 1 MHz)

(`dco_fom_dbc`), with P the ring current times vdd and f0 = 4.0 GHz. The current is taken in the free-running deck. The bench builds a copy of the `dco` subcircuit whose five `dco_stage` instances draw from a pin of their own, so the duty adjuster, the spine driver and the divider buffer are left out. The charge that the ring stages put on those buffers' inputs is part of the ring's current. The current is averaged over the whole periods between 1.25 ns and 2.45 ns, before the DC current steps. Splitting the supply changed nothing else: the free run kept 3.99847 GHz and 1.04e11 rad/C, and the ISF's rms stayed at 2.34982e12 rad/C.

`signoff sim signoff/pll.toml model --corner tt` on commit 10ccda3, `--corner ss` on commit e0dd758 and `--corner ff` on commit 7cf9b81 (the same bench) gave these figures (model, from transistor runs).

| Figure | tt (0.7 V, 25 °C) | ss (0.665 V, 125 °C) | ff (0.735 V, −40 °C) |
|---|---|---|---|
| `dco_ring_current_ma` | 3.857 mA (2.70 mW) | 3.284 mA (2.18 mW) | 4.194 mA (3.08 mW) |
| `dco_l1mhz_dbc` | −98.55 dBc/Hz | −96.83 dBc/Hz | −99.31 dBc/Hz |
| `dco_flicker_corner_khz` | 178 kHz | 100 kHz | 342 kHz |
| `dco_fom_dbc` | −166.3 dBc/Hz | −165.5 dBc/Hz | −166.5 dBc/Hz |

The thermal limit of an inverter ring, 7.33 kT/P·(f0/Δf)², gives a figure of merit of −165.2 dBc/Hz at 25 °C, −163.9 dBc/Hz at 125 °C and −166.3 dBc/Hz at −40 °C, so the fit lies 1.1 dB and 1.5 dB beyond it at tt and ss and 0.2 dB beyond it at ff. The check below finds the model's scaling of the ISF and the noise right, so the difference lies in the white densities that `.noise` gives for the kit's devices, compared with the limit's long-channel noise factor. Those densities were not examined further.

## Noisy transient
The free-running deck of the model bench (DCO at band 40, fine 64, spine loads, same time step of 1 ps, trap) was run with a seeded white current source on ring nodes, `trrandom(2 1p 0 σ 0)`, which holds a Gaussian value for 1 ps, so its one-sided density is 2σ²·1 ps. Every source carried 100 times the stage's white noise averaged over its ten bias points in the tt fit (4.33e-22 A²/Hz), to lift the period jitter well above the simulator's own. The model's prediction for the same stationary sources is a period jitter of

    σ_T² = (n · mean(g²) · S / 2) · T / ω0²

with n the number of noisy nodes and g the fitted ISF of ring3. The period of `clk_spine` was measured over 300 cycles after 2 ns.

| Run | Sources | Seed | Period σ, transient | Period σ, model | Transient / model |
|---|---|---|---|---|---|
| `all5` | 4.33e-20 A²/Hz on each of ring1 to ring5 | 11 | 489 fs | 486 fs | 1.006 |
| `ring3` | 2.16e-19 A²/Hz on ring3 alone | 12 | 505 fs | 487 fs | 1.037 |
| `floor` | sources at σ = 0, 60 cycles | 13 | 4.4 fs | 0 | |

A standard deviation from 300 periods is known to about 4 %, so both runs agree with the model within their own spread. The noiseless run, with the same sources at zero and so the same breakpoints, shows a period spread of 4.4 fs, which changes the noisy runs' figures by less than 0.01 %. The ring3 run checks the ISF's scale at the kicked node, and the five-node run checks that the other stages, whose nodes carry the adjuster and divider buffer, see the same ISF on average. The variance of the accumulated jitter over lags of 1 to 20 periods grew at a rate of (441 fs)² and (446 fs)² a period, 10 % below the period spread, but those lags overlap and give a coarser estimate. The noisy runs took 1806 s and 1799 s of ngspice analysis time (1.03 million Newton iterations and 343 222 time points each, one core each, side by side), and the noiseless run 404 s (77 442 time points).

The runs were made on commit 10ccda3 by a scratch script, not kept in the tree, that builds the deck with `benches.model.oscillator_deck` and `spicerun.deck(seed=...)` from the tt run folder of the bench above (its `corner.json`, `header.spice` and `cells.spice`), adds `Inoise<k> 0 xdco.ring<k> dc 0 trrandom(2 1p 0 σ 0)` for each noisy node, and runs ngspice with one thread. Only noise at 100 and 500 times the stage's own level was run. It moves a period by about 0.5 ps, well inside the range where the ISF's 3 fC kicks are linear, but a run at the stage's own level (about 49 fs a period) was not made. This check is not part of CI.
