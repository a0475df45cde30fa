# pll_ctrl: sequencer and registers

pll_ctrl runs on the reference clock (37.5 MHz). It calibrates the divider ring's trim and the oscillator's band by counting fb, picks the pump code from a table, checks that the ring follows the oscillator, closes the loop and watches lock. rtl/pll_ctrl_cosim.sv wraps it for d_cosim in the model.

Release pll_ctrl's reset, or restart it through CTRL, only once vdd and vddh are both within their 5 % range; ok does not show that the supplies are up.

## Counting fb

fb is counted by a 10-bit binary counter in its own clock domain, which also registers the count's Gray code. The Gray register is sampled into the reference domain through two flip-flops and converted back to binary. Since exactly one bit of the Gray code changes per fb edge, a sample taken during a change is either the old or the new count. A window's count is the difference of two samples, so the synchroniser's latency cancels. The longest window (128 cycles) at the fastest fb (about 170 MHz in the band search) counts about 580, inside the counter's 1024. ok and wide are synchronised by two flip-flops each.

Every count window is preceded by 8 discarded cycles after a change of selector, band or trim, so that a runt edge from cml_div2's selector or the settling of a new code is never counted. The discarded cycles also cover the synchroniser's latency, during which edges at the old rate still arrive. With a single discarded cycle the ring check's direct count read 62 instead of 64 after sel went high, and the check moved the trim three codes in vain (logic bench, typical corner, a trial outside the product). A lock window during which sel, band or trim changed is ignored.

| step | fb | window | target |
|---|---|---|---|
| trim search (sel low, oscillator off) | f_ring / (2 M) | 64 cycles | 64 + TRIM_OFFSET |
| band search (sel high) | f_osc / (2 M) | 32 cycles | 64 |
| ring check, direct (sel high) | f_osc / (2 M) | 32 cycles | |
| ring check, ring path (sel low) | f_osc / (4 M) when the ring follows | 64 cycles | the direct count within one |
| lock (sel low, loop closed) | f_osc / (4 M) | 128 cycles | 128 within one |

A higher trim code slows the ring and a higher band code speeds the oscillator (the band bank's switches open with their bit). The trim SAR therefore keeps a bit while the count is at or above its target, and the band SAR while it is at or below. Each SAR ends with a window on the neighbour of its result, and the nearer of codes k and k + 1 is kept. A search whose result is code 0 or 31 and whose count still misses the target by more than 2 counts (trim) or 4 counts (band, what vctrl reaches about vpre) raises cal_error.

## Sequence

| state | code | en | vco_en | sel | pre | div_rst | pfd_en | leaves when |
|---|---|---|---|---|---|---|---|---|
| OFF | 0 | 0 | 0 | 0 | 1 | 1 | 0 | power-down cleared |
| WAIT_OK | 1 | 1 | 0 | 0 | 1 | 1 | 0 | ok |
| SETTLE | 2 | 1 | 0 | 0 | 1 | 1 | 0 | 64 cycles |
| TRIM_SEARCH | 3 | 1 | 0 | 0 | 1 | 0 | 0 | 6 windows |
| BAND_SEARCH | 4 | 1 | 1 | 1 | 1 | 0 | 0 | 6 windows |
| PUMP_SELECT | 5 | 1 | 1 | 0 | 1 | 0 | 0 | 1 cycle |
| RING_CHECK | 6 | 1 | 1 | 1, then 0 | 1 | 0 | 0 | ring count within one of the direct count |
| CLOSE | 7 | 1 | 1 | 0 | 0 | 1 | 0 | 2 cycles |
| SOFT_CLOSE | 8 | 1 | 1 | 0 | 0 | 0 | 1 | wide low for 8 cycles |
| ACQUIRE | 9 | 1 | 1 | 0 | 0 | 0 | 1 | lock |
| LOCKED | 10 | 1 | 1 | 0 | 0 | 0 | 1 | loss of lock |
| FAILED | 11 | 1 | 0 | 0 | 1 | 1 | 0 | start, RATIO write or power-down |

A search is skipped when its code is overridden. The ring check moves the trim one code towards the direct count (a ring that counts low is slow and gets a lower code) and repeats, up to four times. div_rst is released on a reference edge and pfd_en follows on the next falling edge, from a flip-flop clocked on the falling edge. That path is a timing exception of half a reference period. In SOFT_CLOSE the pump runs at code 1, and from ACQUIRE on at the table's code or the PUMP override.

Lock is declared at the end of a 128-cycle window that ran entirely after the soft close, counted 128 within one, and ended with wide low for at least 64 cycles. In LOCKED a window off by more than one count, or wide high on 16 successive cycles, is a loss of lock. loss_of_lock is then set and held until STATUS is written with bit 1, or until a restart through CTRL or RATIO. With auto_recal the calibration restarts from WAIT_OK, otherwise the loop stays closed in ACQUIRE. A timeout of 1024 cycles after the loop closes without lock, a search ending off target at a range end, or a ring check that fails after four moves raises cal_error and stops in FAILED with vctrl preset. ok falling during calibration or lock restarts from WAIT_OK.

## Cold start

The times below are in reference cycles of 26.67 ns from reset release. The logic bench locks at cycle 1129 to 1131 (30.1 us) in its cold starts at every ratio (logic bench, model with the typical corner's oscillator figures from the vco bench on the schematic), against the cold start budget of 32.3 us.

| step | cycles | time |
|---|---|---|
| ok (bias model, slow-corner figure) | 21 | 0.55 us |
| ok synchroniser | 2 | 0.05 us |
| wait after ok | 64 | 1.71 us |
| trim search, 6 windows of 8 + 64 | 432 | 11.52 us |
| band search, 6 windows of 8 + 32 | 240 | 6.40 us |
| pump code | 1 | 0.03 us |
| ring check, 8 + 32 direct and 8 + 64 ring | 112 | 2.99 us |
| closing | 2 | 0.05 us |
| soft close, settling and the lock window, two 128-cycle windows | 256 | 6.83 us |
| total | 1130 | 30.1 us |

## Registers

The register port is synchronous: a write takes effect on the rising reference edge with reg_write high, and reg_rdata shows the addressed register one cycle after reg_addr.

| address | register | bits | reset | function |
|---|---|---|---|---|
| 0 | CTRL | 0 start | 0 | write 1 to restart the calibration, reads 0 |
| | | 1 auto_recal | 1 | restart the calibration on loss of lock |
| | | 2 power_down | 0 | everything off, vctrl preset |
| 1 | RATIO | 1:0 ratio | 2 | M = 6 + ratio on m; 3 is refused and the old value stays; an accepted write restarts the calibration |
| 2 | BAND | 7 override, 4:0 band | 0, 0 | with override set the band search is skipped and band[4:0] is used; reads the band in use |
| 3 | TRIM | 7 override, 4:0 trim | 0, 0 | with override set the trim search is skipped and trim[4:0] is used, and the ring check cannot move it; reads the trim in use |
| 4, 5, 6 | TRIM_OFFSET0..2 | 7:0 signed | 0 | trim target of ratio 0, 1, 2 in counts of 1/64 (1.56 %) above 64 |
| 7 | PUMP | 7 override, 3:0 code | 0, 11 | with override set the code replaces the table's, and without it the code is used until the band is known; reads the code in use |
| 8 | STATUS | 0 locked, 1 loss_of_lock, 2 cal_error, 3 busy, 7:4 state | | read only, except that writing bit 1 clears loss_of_lock |

busy is high from reset or a restart until LOCKED or FAILED. In the cosim wrapper the inputs form one vector (clk, rst_n, fb, ok, wide, reg_write, reg_addr, reg_wdata from its msb) and the outputs another (en, vco_en, pfd_en, pre, sel, div_rst, m, band, trim, pump, locked, loss_of_lock, cal_error, busy). reg_rdata is left out of the cosim wrapper, because ngspice's Verilator shim handles at most 32 bits a port.

## Pump table

rtl/pump_table.svh is generated by tools/pump_table.tcl from the vco bench's band tables at the typical, slow and fast corners. At each corner and ratio the tool takes the band nearest the target at vpre (1.2 V, midway between the 1.1 V and 1.3 V columns) and that band's Kvco / f. For any band it interpolates Kvco / f linearly in band code between the three corners' bands and holds it outside them, and sets the code to round(150 uA x 0.11 / (12.5 uA x Kvco / f)) - 1, clamped to 0..15.

With the vco bench's band tables on the schematic at the three corners, the table gives these codes at each corner's band. The residual is Icp Kvco / f against 150 uA x 0.11 per volt.

| ratio | corner | band | Kvco / f | pump code | residual |
|---|---|---|---|---|---|
| 0 | typical | 12 | 0.1200 /V | 10 | 0.0 % |
| 0 | slow | 19 | 0.0969 /V | 13 | +2.8 % |
| 0 | fast | 1 | 0.1446 /V | 8 | -1.4 % |
| 1 | typical | 18 | 0.1200 /V | 10 | 0.0 % |
| 1 | slow | 25 | 0.0957 /V | 13 | +1.5 % |
| 1 | fast | 9 | 0.1452 /V | 8 | -1.0 % |
| 2 | typical | 23 | 0.1194 /V | 10 | -0.5 % |
| 2 | slow | 29 | 0.0935 /V | 13 | -0.8 % |
| 2 | fast | 15 | 0.1455 /V | 8 | -0.8 % |

## Verification

The logic bench (benches/logic) runs pll_ctrl in Icarus around a behavioural loop model: the oscillator's frequency by band and vctrl from the typical corner's band table, the divider ring's free-running frequency by trim code fitted to 794 MHz at code 0 and 339 MHz at code 31 (ilfd trim codes testbench, typical) with a locking half-range of 10 % and Adler's beat frequency outside it, cml_div2 and tspc_div as ideal counters, a tri-state detector with its wide output at 1 ns, a pump and the loop filter in the time domain with a compliance of 0.4 to 2.0 V, and ok from the bias 0.55 us after power-on. A separate Icarus run holds reset and counts output bits that are not 0 or 1 (unknown_after_reset).

| case | covers | checks |
|---|---|---|
| register_reset | reset values | CTRL, RATIO, PUMP, TRIM_OFFSET1, outputs preset |
| cold_start_ratio0, 1, 2 | cold start at each ratio | lock within 1211 cycles, nearest trim and band, table code, code 1 at closing, lock held, phase error under 100 ps, vctrl inside 0.6 to 1.8 V, STATUS |
| trim_offset_ratio1 | TRIM_OFFSET | trim nearest the offset target (+3 counts) |
| band_step_top | DR2 | target a tenth of a step under a band, residual within half a step and one count, vctrl inside the window |
| pump_table_low_end, pump_table_high_end | DR17 | band search near code 0 at ratio 0 and near 31 at ratio 2, the table's code there, lock |
| ring_off_centre | DR5 | ring 12 % slow when injected, trim moved to faster codes by 1 to 4, lock |
| ring_check_fails | failed ring check | ring 35 % slow, four moves, cal_error, never closed |
| false_lock | DR6 | band held one step short, vctrl rails 3 % low, no lock, timeout 1024 cycles after closing |
| stuck_count | DR6 | count off by exactly two, neither lock nor loss, timeout |
| ok_late | DR9 | ok at 10 us, nothing counted before it, trim search 64 cycles after ok, lock |
| below_band0_reachable, below_band0_error | DR10 | target 3 % and 15 % under band 0, band 0 picked, lock or cal_error |
| ratio_three | DR11 | 3 refused and read back as 2, no restart, a valid write restarts and relocks |
| runt_edges | DR12 | three runt edges at every selector change, codes unchanged, lock |
| loss_auto_recal, loss_no_recal | loss of lock | oscillator 8 % slower after lock, loss_of_lock, recalibration to a faster band or the loop kept closed and a timeout, STATUS write clears |
| overrides | BAND, TRIM, PUMP | searches skipped, codes in use, read-back, a new pump override takes effect |
| vco_dead | calibration cannot succeed | band search ends at 31 off target, cal_error, STATUS |
| power_down | CTRL power-down | everything off, relock after |

In its sign-off run the bench passed all 22 cases in 33 s, and the reset test found no unknown output bit. With the logic fault applied (the nearer-code compare keeping the farther code) 11 cases miss with 16 failed checks.
