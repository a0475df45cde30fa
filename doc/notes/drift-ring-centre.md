# Divider ring centre over temperature

The drift bench finds the band and trim codes at one temperature extreme, as the calibration would at ratio 2, and holds them at the other extreme at the typical process and supplies. On the schematic both of its rows are met: the oscillator needs 1.476 V of vctrl for 1.2 GHz at 125 C with the band found at -40 C, 0.885 V at -40 C with the band found at 125 C, and the divider ring stays locked in both directions.

The ring's free-running frequency at the held trim code moves by about 6% over the range, however, against the 2% that the vddr slope of the bias cell was sized for. That detuning comes out of the ring's locking range, so after a cold calibration and a hot run only about 4% of a 10% half-range is left, before the trim search's own residual of up to 3.9%.

| codes found at | held at | trim code | free ring where found | free ring where held | half the injection | detuning |
|---|---|---|---|---|---|---|
| -40 C | 125 C | 7 | 606.85 MHz | 641.90 MHz | 602.21 MHz | -6.19% |
| 125 C | -40 C | 9 | 600.94 MHz | 567.96 MHz | 600.85 MHz | +5.79% |

Figures are from the schematic, typical process, run `signoff sim signoff/mekringphase.toml drift --corner tt` at commit d0b8cd2 (printed as ring_free_mhz_*, ring_detune_pct_* and injection_ghz_*).

## Cause

vddr rises from 1.083 V at -40 C to 1.145 V at 125 C (bias cell operating point in the same runs, ring current stood in by 0.66 mA), and the ring runs faster at the higher supply. At this vddr the ring does not slow by the 0.1% per kelvin that the slope was meant to cancel, so the slope adds to the drift instead of removing it. The split between the ring's own coefficient at fixed vddr and the slope of vddr was not measured here. The plain ring deck benches/ilfd_drift.sp measures the former.

## Fix

The slope of vddr (set by xr_a in the bias cell) must be reduced, or reversed if the ring turns out to speed up with temperature at fixed vddr, until both ring_detune_pct figures of the drift bench lie within 2%. The bias cell is outside this bench, so the fix is left to its owner, and the drift rows are unchanged.
