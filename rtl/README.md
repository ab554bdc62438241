# pll_ctrl control logic

`pll_ctrl` closes the loop between the IRO TDC and the DCO. It decodes the TDC's sampled ring phase into a phase step D, filters the error `e = D − Dtarget` into a 12-bit fine word, and hands the fine word and the band to a second-order sigma-delta modulator that drives the DCO's `fine[6:0]` and `band[5:0]` pins. The loop runs on `clk_ref` (250 MHz) and the modulator on `clk_sd`, a quarter of the DCO frequency. A sequencer starts the loop either from preset codes or from cold: it searches the band, acquires from mid-code, calibrates the loop gains, measures Ts/Tst with the phase-centring trim, searches the duty-cycle corrector's code and then lets `lock` rise. In lock a droop hold keeps the clock stretched during a supply droop, band re-centring follows slow drift, the duty code follows the detector, and loss of lock restarts the search.

| Module | File | Clock | Function |
|---|---|---|---|
| `pll_ctrl` | `pll_ctrl.sv` | all three | Top level, reset synchronisers, sequencer |
| `tdc_decode` | `tdc_decode.sv` | `clk_ref` | Ring state, turn counters, phase step D |
| `loop_filter` | `loop_filter.sv` | `clk_ref` | Proportional-integral filter with acquisition gear |
| `fine_sdm` | `fine_sdm.sv` | both | Word crossing and MASH 1-1 modulator |
| `pll_regs` | `pll_regs.sv` | `clk_ref` | Register bus |
| `reset_sync` | `reset_sync.sv` | any | Asynchronous assert, synchronous release |
| `pll_ctrl_cosim` | `cosim/pll_ctrl_cosim.sv` | both | Simulation wrapper for ngspice `d_cosim` |

### Calibration and monitoring modules

| Module | File | Clock | Function | Twin |
|---|---|---|---|---|
| `freq_count` | `freq_count.sv` | `div_clk`, `clk_ref` | Counts `div_clk` edges over 256 reference cycles after an 8-cycle guard; 256 is on target for any N | none (clock crossing) |
| `band_search` | `band_search.sv` | `clk_ref` | Binary search over the band at mid-code, then the nearest of the band and its neighbours; at band 0 or 63 a far-rail measurement, then `cal_error` or a six-step search for the fine word between mid-code and that rail | `model.search.BandSearch` |
| `lol_detect` | `lol_detect.sv` | `clk_ref` | Loss of lock after four windows in a row off by more than one band spacing, without hold and with no band left | `model.search.LossOfLock` |
| `trim` | `trim.sv` | `clk_ref` | Masks one Stop every 16 or 256 cycles, the first right after a load, withholds that D, and sets `Dtarget` from the mean of 16 samples | `model.trim.Trim` |
| `lock_detect` | `lock_detect.sv` | `clk_ref` | `lock` after 64 samples within 4 codes, cleared beyond three quarters of \|Dtarget\| | `model.trim.LockDetect` |
| `gain_cal` | `gain_cal.sv` | `clk_ref` | Steps the held word by 16 codes up and down, measures the slope of D, scales Kp and Ki by the ratio to nominal | `model.gaincal.GainCalibration` |
| `droop_hold` | `droop_hold.sv` | `clk_ref` | Freezes the filter while D rises faster than a 6 % slow clock, for at most 2 µs, then floors the word 0.4 % above the held frequency; after a time-out pins the word at the floor and moves the floor on after each 256-sample window that lagged; after a window that led by over 1.56 % pins the word and moves it slower until the lead ends | `model.hold.DroopHold` |
| `recentre` | `recentre.sv` | `clk_ref` | Moves the band one step toward the centre after 64 cycles in the outer eighth of the fine range | `model.hold.Recentre` |
| `duty_search` | `duty_search.sv` | `clk_ref` | Six-step binary search of the duty code before lock, one decision every 64 cycles, and one step every 4096 cycles toward the detector's decision in lock | `model.duty.DutySearch` |
| `duty_lines` | `duty_lines.sv` | `clk_ref` | Gray-coded register that follows the duty code one step a cycle, so exactly one output line changes at a time | none (`tests/rtl/duty_lines_tb.sv`) |

`tests/test_band_search.py`, `tests/test_trim.py`, `tests/test_gain_cal.py`, `tests/test_droop_hold.py` and `tests/test_duty_search.py` run each module's own Icarus testbench, lint it with Verilator, synthesise it with Yosys, and compare every output of every cycle with its twin on the same stimulus.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| `clk_ref` | in | 1 | Reference clock, the TDC's Start |
| `div_clk` | in | 1 | Divider output, counted by the band search and the loss-of-lock monitor |
| `clk_sd` | in | 1 | Modulator clock, asynchronous to `clk_ref` |
| `rst_n` | in | 1 | Reset, asserted low, released per clock domain |
| `phase` | in | 11 | Ring node levels sampled at the rising edge of `clk_ref` |
| `turns_a`, `turns_b` | in | 5 each | Gray-coded turn counters sampled with `phase` |
| `dcc_high` | in | 1 | Duty detector's comparator, high when the duty at `clk_tile` is above 50 %, asynchronous to `clk_ref` |
| `bus_addr`, `bus_wdata`, `bus_we` | in | 4, 16, 1 | Register writes on the rising edge of `clk_ref` |
| `bus_rdata` | out | 16 | Register read data, combinational from `bus_addr` |
| `band` | out | 6 | DCO band, registered on `clk_sd` |
| `fine` | out | 7 | DCO fine code, registered on `clk_sd` |
| `ratio` | out | 5 | Divide ratio N from the control register |
| `stop_mask` | out | 1 | Blocks the Stop of one cycle for the trim, registered on the rising edge and high from that cycle's Start to the next |
| `duty` | out | 6 | Duty-cycle adjuster code, a larger code giving a higher duty at `clk_tile`, registered on the falling edge |
| `duty_line` | out | 6 | Gray code of a register that follows `duty` one step a cycle, registered on the falling edge; these lines, not `duty`, reach the oscillator's register bank |
| `dcc_az` | out | 1 | Auto-zero of the detector's comparator, high while it stores its offset, registered on the falling edge |
| `lock` | out | 1 | Lock status |
| `hold_out` | out | 1 | Droop hold active |
| `lol` | out | 1 | Loss of lock seen since the loop last tracked |
| `cal_error` | out | 1 | No band reaches the target |

## Operation

### Phase decoding

The TDC samples are captured on the falling edge of `clk_ref`, 2 ns after the Start edge, so the TDC's own clock-to-output delay never races the capture. Every loop register runs on the falling edge from there on, and only the bus registers, the reset synchroniser and the trim's `stop_mask` use the rising edge. The ring state s (0 to 21) is decoded by popcount from the normalised node levels, and each turn counter is unwrapped into a phase of 704 codes (32 turns). A counter is trusted only when the sample lies at least 4.5 states from that counter's boundary, because a counter settles up to 80 ps after its boundary is crossed, which is four states at the fastest ring. At least one counter is trusted in every state, and both are trusted in states 5 to 8, 17 and 18.

D is the difference of two successive samples on a counter trusted in both, wrapped into −352 to 351. When the trusted counter changes between the two samples, the decoder converts through the offset `P_B − P_A`, which it learns whenever both counters are trusted. D is flagged invalid, and ignored by the filter, for the first sample after reset and until the offset is known.

### Loop filter

The filter updates on every valid sample while the sequencer tracks and the open-loop hold is clear.

| Quantity | Format | Note |
|---|---|---|
| D | signed integer, 10 bits | TDC codes |
| `Dtarget` | signed Q11.4, 16 bits | held within ±160 codes in the filter |
| e | signed Q9.4, 14 bits | never overflows with `Dtarget` held and D within −352 to 351, as the decoder gives it (a D of the full 10-bit range can wrap e) |
| Kp | unsigned Q4.8, 12 bits | fine codes per D code (0.33 is 84) |
| Ki | unsigned Q0.16, 16 bits | fine codes per D code (0.0104 is 682) |
| Integrator I | unsigned Q7.20 | saturates at 0 and 127 + 31/32 |
| Fine word | unsigned Q7.5, 12 bits | rounded to nearest |

Each valid sample sets the fine word to `clamp(I − Kp·e)` and then the integrator to `clamp(I − Ki·e)`, both using the integrator value from before the sample. A larger fine code is a slower DCO, so a positive error lowers the word. After two valid samples in a row with |e| above 16 codes, both gains double from the next sample on. They return to the tracking gains after 32 samples in a row with |e| at or below 8 codes. The integrator carries over unchanged in both directions.

The fine word is registered on the falling edge one period after the capture, which is 1.5 reference periods (6 ns) after the TDC sample. It reaches the DCO pins three to four `clk_sd` periods later. The decoder and the filter form one path of about 60 gate levels between two falling edges, which is why it is given a whole period. The filter copies Kp, Ki and `Dtarget` on the falling edge, so a new setting takes effect one sample later.

### Crossing and modulator

The band and the 12-bit fine word cross into `clk_sd` together. On every falling edge of `clk_ref` the word that the loop registers on that edge is also written into one of two holding registers, and a toggle bit names the newest. The toggle passes a two-flop synchroniser, and the whole word is taken on `clk_sd` when the synchronised toggle changes. Because the two holding registers alternate, each stays stable for two reference periods (8 ns). The synchroniser needs up to three `clk_sd` periods, so this leaves 1 ns of margin down to a `clk_sd` of 430 MHz (a DCO of 1.7 GHz). Below that, a word that changes on consecutive cycles can be taken while its register is rewritten. No bit of the word is ever synchronised on its own, so a move from 63 31/32 to 64 can never produce an intermediate integer code.

The modulator is a MASH 1-1 on the five fractional bits. Its output of −1 to +2 is added to the integer code and clamped to 0 to 127. The four clamped codes are formed from the held word in parallel with the modulator, and the carries select one, to keep the `clk_sd` path short. `band` and `fine` are registered together on `clk_sd`, so a band and its fine correction reach the DCO on the same edge.

For the flow, the paths from `modulator.slot_even`, `modulator.slot_odd` and `modulator.toggle` into the `clk_sd` domain are asynchronous. They need a maximum delay of about one `clk_sd` period rather than a clock-to-clock check.

### Sequencer

| State | Code | What runs | Leaves for |
|---|---|---|---|
| IDLE | 0 | filter frozen, preset duty code | LOAD with `preset_start`, else SEARCH, once `enable` is set |
| LOAD | 1 | presets into band, filter, trim and duty code | TRACK |
| SEARCH | 2 | band search at mid-code, and at an end band the word between mid-code and the far rail | ACQUIRE, or FAILED with `cal_error` |
| ACQUIRE | 3 | loop from the search's word (mid-code away from the end bands) at the preset `Dtarget`, re-centring | CALIBRATE after 32 samples in a row within 8 codes, out of gear |
| CALIBRATE | 4 | gain calibration, integrator held | TRIM if the trim is enabled, else DUTY |
| TRIM | 5 | loop, trim masking every 16 cycles, re-centring | DUTY once 16 trim samples have set `Dtarget` |
| DUTY | 8 | loop, trim every 256 cycles, re-centring, duty search | TRACK when the search has set its code |
| TRACK | 6 | loop, lock detector, trim every 256 cycles, droop hold once locked and measured, duty tracking, re-centring and loss of lock after a search | SEARCH on loss of lock |
| FAILED | 7 | loop at the kept band, `lock` held low | IDLE when `enable` is cleared |

The state code is four bits wide, and DUTY takes code 8 so that the codes of the other states are unchanged. Clearing `enable` returns the sequencer to IDLE from any state, and setting it again starts over. During reset the DCO outputs already carry the preset band and the integer part of the preset fine word. The gain calibration uses 10-cycle phases and skips the first 4 samples of each, because a new word reaches the oscillator 1.5 reference periods and three to four modulator clocks after the filter registers it. A step of D counts toward the slope only if no step within two of it in the same attempt jumps by more than 64 codes, because the Stop window biases the samples next to a wrap of Tin. A repeated attempt runs its phases in the other order, because the held word would otherwise carry D across the same wrap again. The band step that re-centring adds to the word is the register at 0x7, not yet measured by the logic itself.

The filter's `skip`, `offset_active` and `floor_active` inputs take the trim's withheld sample, the calibration's word offset and the droop hold's floor. With all three inactive it computes exactly what it did before they were added.

### Phase-centring trim

The trim issues a mask on a falling edge whenever its slot is due (every 16 cycles in TRIM, every 256 in DUTY and TRACK), no mask is pending and hold is low. A rising-edge flop holds `stop_mask` from the next Start to the one after, so the mask blocks the Stop of exactly that cycle wherever the Stop falls in the period. The ring then runs forward for the whole cycle, and that cycle's D, which reads Ts/Tst, is withheld from the filter, the lock detector and the droop hold on the third falling edge after the issue. A load (LOAD, or the end of a band search) makes the next slot due, so a preset start masks the Stop of cycle 4, counted from the first Start after reset. Withheld samples between 64 and 224 codes that no hold has touched are summed, and every 16 of them set `Dtarget` to −round(0.08 × sum) in Q11.4.

### Droop hold

Hold is armed from the first lock after a start, once the trim has measured Ts/Tst, until the sequencer leaves TRACK. It rises on two slow samples in a row, each a per-cycle step of D with a wrap of Tin taken out (a move of 2 Ts/Tst), less the rise that the word change of three edges before explains (a new word reaches D three edges after the filter registers it), above the step of a 6 % slow clock. A cycle with no Stop, whose D reads within 12 codes of Ts/Tst while D was rising, and the two samples after it also count as slow. Hold freezes the filter and loads it with the word of three cycles before. It falls four cycles after two normal samples in a row, counted only from the eighth edge after its rise because the filter's last moves reach D over those samples, or after 500 cycles.

When hold falls, a word floor stands W1 below the held word, W1 being the fine-word change of 0.4 % of frequency (0.4 · 10.24 · Ts/Tst / S in Q7.5, truncated). After a time-out the word is also pinned at the floor with the filter stopped. The unwrapped steps of D are summed over windows of 256 samples. A window that lags by more than a quarter of Ts moves the floor on by W1/8 for each of the first four such windows, then by W1/2, W1, 2 W1 or 4 W1 for a lag of at least 2, 4, 8 or 16 Ts (0.78 to 6.25 %), and W1/4 below that. A freed word that rests on its floor counts as lagging at a window's end when the phase then lies more than a quarter of Ts behind the lock point, because a clock just under the window's threshold would otherwise stay clamped there until Tin wraps. A window that does not lag nudges the pinned word by W1/2 toward the lock point and frees it at the next sample within the lock threshold, or at the end of the next window. A nudge toward a faster clock moves the floor with the word. The floor ends after 16 small errors in a row once the word is free. A band move of re-centring shifts the floor with the word. A hold that rises while a floor stands keeps that floor and, unless it times out, the window that was running, so a slow clock that wraps Tin every few tens of cycles still completes its windows.

Whenever hold is armed and not active, a window that leads by more than 4 Ts (1.56 %) pins the word and loads it slower by W1, 2 W1 or 4 W1 for a lead of at least 4, 8 or 16 Ts. While the word is pinned so, every window that leads by more than a quarter of Ts moves it on by the same ladder, with W1/2 from 2 Ts and W1/4 below. Band re-centring acts on the pinned word. The first window that no longer leads nudges the word by W1/2 toward the lock point and frees it as a lagging window does. A lasting supply step up therefore never leaves the filter slipping phase with a word that swings about mid-code.

### Duty-cycle search

The duty-cycle corrector has an adjuster in the clock path, set by `duty`, and a detector at `clk_tile` whose comparator gives `dcc_high`. A code step moves the duty by about 0.375 %, and code 32 lies near the middle. The detector's two-pole RC filters settle in 20 ns (5 reference cycles), and its comparator stores its offset while `dcc_az` is high and compares once it falls. `dcc_high` passes a two-flop synchroniser on the falling edge of `clk_ref`, so for the flow its path into `duty_control.high_sync` is asynchronous.

The adjuster never sees `duty` itself. `duty_lines` keeps a register that follows `duty` one step a falling edge and drives its Gray code on `duty_line`, so exactly one line changes a step, a preset load that jumps the code included. On the oscillator side the register bank `duty_sync` (`spice/duty_sync.sp`) captures the lines on `clk_div`, decodes them and updates all six binary lines of the adjuster together at a fixed phase of the oscillator's own clock, outside the adjuster's edges (doc/notes/dcc-duty-step.md). The lines lag `duty` by one reference cycle and a few oscillator cycles.

Each decision takes a window of 64 reference cycles, counted from the falling edge that starts it.

| Window cycles | Action |
|---|---|
| 0 to 31 | the code walks one step a cycle to the trial code, at most 16 steps between trials and 32 for the first walk from any code to 32 |
| 0 to 39 | `dcc_az` high, so at least 8 cycles (32 ns) follow the last step of a 32-step walk |
| 40 to 63 | `dcc_az` low, 24 cycles of compare |
| end of 63 | the synchronised `dcc_high` is taken |

The search is a successive approximation from the most significant bit. It tries code 32 first, and each trial sets the next bit below those kept. A decision of `dcc_high` = 1 means the duty is too high, so the trial bit is cleared. After six decisions the code walks at most one step to the result, so the search lasts 6 × 64 cycles plus three to four (1.55 µs). The result is the largest code at which the detector reads low. A decision during which the droop hold's slow-sample test fired is repeated with the same trial. The test runs whether or not hold is armed. It needs the trim's Ts/Tst, so without the trim no decision is repeated.

In TRACK one decision is taken in the last window of every 4096 cycles, with the same auto-zero and compare cycles, and the code moves one step toward it (down when `dcc_high` is high), clamped to 0 and 63. A decision with a slow sample, or with hold active, in its window is skipped. Outside that window `dcc_az` stays low. A preset start loads the preset duty code and skips the search, and the code still tracks in TRACK. IDLE also sets the preset code, which stops a search that a cleared `enable` cut short.

## Registers

The register block runs on the rising edge of `clk_ref` and is reset by the `clk_ref` reset synchroniser, so every register takes its reset value as soon as `rst_n` is asserted. A write is taken on a rising edge with `bus_we` high, and `bus_rdata` follows `bus_addr` combinationally. Each reset value of a read/write register comes from the `pll_ctrl` parameter named in the table. Unused bits read as zero, and writes to 0x8 to 0xA and 0xC to 0xE are ignored.

| Address | Name | Bits | Field | Format | Reset | Access |
|---|---|---|---|---|---|---|
| 0x0 | Control | 0 | enable | 1 bit | `ENABLE` (1) | R/W |
| | | 1 | preset start | 1 bit | `PRESET_START` (1) | R/W |
| | | 2 | open-loop hold | 1 bit | `HOLD` (0) | R/W |
| | | 3 | trim enable | 1 bit | `TRIM_ENABLE` (0) | R/W |
| | | 12:8 | N | unsigned integer, 8 to 16 | `RATIO` (16), clamped to 8 to 16 | R/W |
| 0x1 | Preset band | 5:0 | band | unsigned integer, 0 to 63 | `PRESET_BAND` (32) | R/W |
| 0x2 | Preset fine word | 11:0 | fine word | unsigned Q7.5 | `PRESET_FINE` (2048, 64.0) | R/W |
| 0x3 | Preset `Dtarget` | 15:0 | `Dtarget` | signed Q11.4, TDC codes | `PRESET_DTARGET` (−128, −8.0) | R/W |
| 0x4 | Kp | 11:0 | nominal Kp | unsigned Q4.8, fine codes per D code | `KP` (53, 0.207) | R/W |
| 0x5 | Ki | 15:0 | nominal Ki | unsigned Q0.16, fine codes per D code | `KI` (426, 0.0065) | R/W |
| 0x6 | Nominal slope S | 11:0 | S | unsigned Q8.4, D codes a cycle for 16 fine codes | `SLOPE` (156, 9.75) | R/W |
| 0x7 | Band step | 11:0 | band step | unsigned Q7.5, fine codes | `BAND_STEP` (320, 10.0) | R/W |
| 0x8 | Status band | 5:0 | band in use | unsigned integer | `PRESET_BAND` | R |
| | | 8 | gear | 1 bit, both gains doubled | 0 | R |
| 0x9 | Status fine word | 11:0 | the filter's fine word | unsigned Q7.5 | `PRESET_FINE` | R |
| 0xA | Status `Dtarget` | 15:0 | `Dtarget` in use | signed Q11.4, TDC codes | `PRESET_DTARGET` | R |
| 0xB | Status | 15:0 | status word, below | fields below | 0x0000 | R, bit 15 W1C |
| 0xC | Calibrated Kp | 11:0 | Kp in use | unsigned Q4.8 | `KP` | R |
| | | 15 | gain calibration fault | four attempts failed and the nominal gains stand | 0 | R |
| 0xD | Calibrated Ki | 15:0 | Ki in use | unsigned Q0.16 | `KI` | R |
| 0xE | Ts/Tst | 13:0 | sum of the trim's last 16 full-period samples | unsigned Q10.4, TDC codes | 0 | R |
| 0xF | Preset duty | 5:0 | duty code | unsigned integer, 0 to 63 | `PRESET_DUTY` (32) | R/W |

The gain calibration fault sits beside the calibrated Kp because the status word has no bit left for it. The status band and fine word show the sequencer's band and the filter's word. During the band search the DCO takes the search's own band and word instead, and these registers keep their values from before the search. The calibrated gains are the nominal gains scaled by the measured ratio, floored and saturated at the top of their fields. They read the nominal gains until a calibration finishes and again after a calibration fault. The Ts/Tst register reads 0 after a load or a search until the trim has taken 16 samples.

### Status word (0xB)

| Bits | Field | Meaning |
|---|---|---|
| 3:0 | sequencer state | code from the sequencer table |
| 4 | lock | the `lock` pin |
| 5 | hold | droop hold active, the `hold_out` pin |
| 6 | loss of lock | the `lol` pin |
| 7 | `cal_error` | the `cal_error` pin |
| 13:8 | duty code | the `duty` pins |
| 14 | trim measured | the trim has set `Dtarget` from 16 samples since the last load or search |
| 15 | write error | sticky, set by a refused write, write 1 to clear |

### Refused writes

A write to the control register is refused when N (bits 12:8) lies outside 8 to 16 or any of bits 15:13 is set. A write to the preset band or the preset duty is refused when any of bits 15:6 is set, which is a code above 63. A refused write leaves every field of its register unchanged and sets the write error. The error stays set through later good writes until you write the status register with bit 15 set. A write to 0xB with bit 15 clear changes nothing. The other read/write registers keep the bits that the table gives and ignore the rest, so they refuse no write.

The nominal slope must match the nominal Kp. For a 5 MHz loop S·Kp = 32π·5 MHz·Ts = 2.01, so the reset values 156 (9.75 codes) and 53 (0.207) belong together, with Ki 426 (0.0065) for a damping of one. They are `model.logic.loop_gains` for the typical corner's DCO and TDC in `tests/cases/logic_tt.json` (fine gain 0.253 % of the frequency a code, state time 33.3 ps, from transistor runs of the sign-off that file names). The band tables of the same sign-off's tt, ss and ff runs give slopes of 0.85 to 1.01 times 9.75 codes at the lock bands of N = 8, 12 and 16, which the gain calibration measures and corrects after a cold start; a preset start tracks at that ratio of the 5 MHz gain. Write Kp, Ki and S together when the DCO or the TDC differ from these blocks.

## Co-simulation in ngspice

`pll_ctrl_cosim` wraps `pll_ctrl` with one input vector and one output vector for `d_cosim`, and ties the bus off, so you set the presets as parameters when you compile it. `PRESET_DTARGET` is `Dtarget` times 16 and `PRESET_FINE` is the fine word times 32. `KP`, `KI` and `SLOPE` default to the reset values of the register table; the loop bench sets all three from its own block measurements (`model.logic.loop_gains` and `model.logic.nominal_slope`).

```
iverilog -g2012 -s pll_ctrl_cosim \
    -P pll_ctrl_cosim.PRESET_BAND=37 -P pll_ctrl_cosim.PRESET_FINE=2064 \
    -P pll_ctrl_cosim.PRESET_DTARGET=-128 -P pll_ctrl_cosim.RATIO=12 \
    -P pll_ctrl_cosim.PRESET_DUTY=32 \
    -o RUN/pll_ctrl_cosim.vvp rtl/cosim/pll_ctrl_cosim.sv rtl/*.sv
```

| Bits | Signal |
|---|---|
| `d_in[0]` | `clk_ref` |
| `d_in[1]` | `div_clk` |
| `d_in[2]` | `clk_sd` |
| `d_in[3]` | `rst_n` |
| `d_in[14:4]` | `phase[10:0]` |
| `d_in[19:15]` | `turns_a[4:0]` |
| `d_in[24:20]` | `turns_b[4:0]` |
| `d_in[25]` | `dcc_high` |
| `d_out[5:0]` | `band[5:0]` |
| `d_out[12:6]` | `fine[6:0]` |
| `d_out[17:13]` | `ratio[4:0]` |
| `d_out[23:18]` | `duty[5:0]` |
| `d_out[24]` | `dcc_az` |
| `d_out[25]` | `stop_mask` |

Each bracketed node list of a `d_cosim` instance starts at the most significant bit of its vector. The instance and model are written as follows.

```
alogic [dcc_high tb4 tb3 tb2 tb1 tb0 ta4 ta3 ta2 ta1 ta0
+  ph10 ph9 ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 rst_n clk_sd div_clk clk_ref]
+ [stop_mask dcc_az duty5 duty4 duty3 duty2 duty1 duty0
+  ratio4 ratio3 ratio2 ratio1 ratio0 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+  band5 band4 band3 band2 band1 band0] pll_ctrl_logic
.model pll_ctrl_logic d_cosim(simulation="ivlng" sim_args=["pll_ctrl_cosim.vvp"] delay=10p)
```

ngspice lowers the case of `sim_args`, so the vvp file must have a lowercase name and is given relative to the folder ngspice runs in. The `d_cosim` output delay and the bridge delays default to 1 ns and must be set. `tests/rtl/cosim_smoke.sp` is a working deck.

## Tests

`python3 -m pytest tests/test_rtl.py` compiles every testbench with Icarus into `build/rtl_tests/`, runs it, and also runs a Yosys synthesis (`read_slang`, `synth -top pll_ctrl`, `check -assert`, no latches), `verilator --lint-only -Wall` on `pll_ctrl` and on the wrapper, and the ngspice smoke deck. It also checks that `pll_ctrl`, `pll_regs` and the wrapper declare the `KP`, `KI` and `SLOPE` defaults that `model.logic.loop_gains` and `model.logic.nominal_slope` give for `tests/cases/logic_tt.json`.

| Testbench | What it checks |
|---|---|
| `tdc_decode_tb` | Forward, backward and random steps up to ±352 codes with wraps, garbled counters near their boundaries, changes of the trusted counter, three counter offsets, validity after reset |
| `loop_filter_tb` | Exact step sizes and sign, fractional and limited `Dtarget`, hold and invalid samples, saturation and release at both ends, gear on and off |
| `fine_sdm_tb` | Mean output over 1024 `clk_sd` cycles for nine fine words, output range at the rails, no unknowns, latency |
| `handshake_tb` | Words alternating between 63 31/32 and 64 and between two bands at five `clk_sd` periods from 0.77 to 2.33 ns, no intermediate codes, band and fine taken together, holding registers stable for 1 ns around every capture |
| `reset_tb` | No X or Z on any output from the assertion of reset on, with `clk_sd` stopped at power-up and with a reset between clock edges, and the count of outputs that were ever unknown |
| `pll_ctrl_tb` | Register reset values and writes, refused writes of N, band and duty code with the sticky error, preset reload with the duty code in the status word, hold, fine word direction for both signs of e |
| `cosim_smoke.sp` | Presets at the `d_cosim` outputs during reset (the duty code among them, `dcc_az` low), fine code falling or rising for `Dtarget` of −8 and +8 codes with a constant TDC input and `dcc_high` low |

`tests/test_duty_search.py` runs `duty_search_tb` (convergence on ten thresholds from both ends of the code, the first walk, at least 8 cycles of auto-zero after the last step and 16 of compare, no step while comparing, a repeated decision, tracking, hold, skipped decisions and clamps) and replays 57,000 cycles of searches and tracking through the RTL and `model.duty.DutySearch`, comparing every output on every cycle.

## Logic bench

The logic bench runs `pll_ctrl` in Verilator under cocotb, closed around the phase-domain model's DCO, divider and TDC, and then runs the Icarus reset test once. Run it from the project root with

```
make logic
```

which calls `python3 -m benches.logic.run`. To run some cases alone, give `--case NAME` once for each, `--duration US` to change their length and `--workers N` to run N cases side by side instead of three (`make logic LOGIC_ARGS="--workers 2"`). The reset test runs once with any selection. The sign-off runs the same command as its bench `logic`, once and without corners (`signoff sim signoff/pll.toml logic`).

| Case | Parameter set | What it checks |
|---|---|---|
| `preset_lock_tt` | made-up | Tin/Ts in the lock window and the frequency on target at the end, from the preset codes, and the first 100 cycles against `model.loop.run` from the same start |
| `cold_start_tt` | made-up | band search, acquisition, gain calibration and trim from reset band 32 at mid-code, then lock |
| `unreachable_tt` | made-up | a target that no band reaches, so `cal_error` is set at the end and `lock` never rises |
| `one_count_below_band_tt` | made-up | a cold start with the target one count below band b+1 (lock at fine word 65.56 in band 41) |
| `cold_start_fit_tt`, `cold_start_ss`, `cold_start_ff` | tt, ss, ff | cold starts at N = 16, 16 and 8; the lock band is the table's nearest band (band 63 at ss and band 0 at ff, where the search looks for the word between mid-code and the far rail) |
| `cold_start_reset_gains_tt`, `cold_start_reset_gains_ss`, `cold_start_reset_gains_ff` | tt, ss, ff | cold starts at N = 8 with Kp, Ki and the nominal slope left at their reset values, as after a reset with no register written, with the checks of the cold starts above |
| `droop_10pct_tt`, `droop_10pct_ss`, `droop_10pct_ff` | tt, ss, ff | a 10 % droop of 5 µs with 1 ns edges after lock: no band search and no loss of lock, `lock` low whenever Tin/Ts leaves 0.43 to 0.49, the output never above 1.01 N·fref, lock again at the end |
| `droop_during_floor_tt` | tt | a 1 µs droop, then a 5 µs droop during the first one's floor, with the same checks |
| `ramp_70mv_tt` | tt | the supply ramps from 0.735 to 0.665 V over 10 µs in lock, with the same checks |
| `lasting_step_down_tt`, `lasting_step_down_ff` | tt, ff | a lasting step from 0.735 to 0.665 V, tracked by the floor's moves and band re-centring, with the same checks |
| `lasting_step_up_tt`, `lasting_step_up_ff` | tt, ff | a lasting step from 0.665 to 0.735 V, tracked by the leading windows and re-centring; the output's peak is reported, not checked, because the clock runs fast before any sample can act |
| `lasting_step_up_ff_late3`, `lasting_step_up_ff_late8` | ff | the same step 3 and 8 reference cycles later, with the same checks |
| `half_step_up_ff` | ff | a lasting step from 0.665 to 0.70 V, with the same checks; the loop slips, the word runs to the slow rail, and the floor of the holds at each wrap of Tin must move on |
| `lol_beyond_top_band_ss` | ss | locked in band 63, the supply falls 70 mV below the corner's 0.665 V: the word runs to its rail, re-centring runs out of bands, loss of lock restarts the search, which raises `cal_error` |
| `gain_cal_plus5pct_tt`, `gain_cal_minus5pct_tt`, `gain_cal_plus10pct_tt`, `gain_cal_minus10pct_tt` | made-up | the DCO's gain off its nominal by ±5 % and ±10 %: the calibrated Kp and Ki bring the bandwidth within 5 MHz ±10 %, and the loop locks |
| `gain_cal_droop_up_tt`, `gain_cal_droop_down_tt` | made-up | a droop during the calibration's up or down phase forces a repeat, and the result stays within the budget |
| `trim_in_lock_tt` | made-up | 32 or more trim events in lock with Tin/Ts inside the window across each, and `Dtarget` steps under one code |
| `trim_late_stop_tt`, `trim_late_stop_75_tt` | made-up | a preset start with the trim on and `Dtarget` preset for Tin/Ts 0.52 and 0.75: every masked Stop at 0.51 or more, each masked D within a code of Ts/Tst, the first measurement equal to the sum of those 16 D, and Tin/Ts within 0.03 of the preset lock point around every mask before it |
| `register_writes_tt` | made-up | N = 7, N = 17 and band 64 refused with the sticky error set and cleared by writing one, in-range writes accepted, lock kept |
| `reset_in_search_tt` | made-up | `rst_n` low during the band search: the sequencer starts again and locks |
| `cold_start_fast3pct_tt` | made-up | acquisition starting 3 % fast: no hold and no loss of lock, one search, lock |
| `duty_search_low_tt`, `duty_search_high_tt` | made-up | cold starts whose right duty code is 2 and 61: the search settles on it exactly in six windows, then lock |
| `duty_search_droop_tt` | made-up | a 10 % droop of 100 ns in the compare phase of the fourth decision, which lowers the duty by almost four codes: the decision is repeated and the code ends within one of the answer without a droop (40) |
| `duty_tracking_tt` | made-up | a preset start at duty code 30 while the detector's answer drifts down one code every 10,240 cycles for 160 µs: no search, every move one code toward the detector's decision and at least 4096 cycles apart, the code within one of the answer from the second move on |

The parameter sets `tests/cases/logic_tt.json`, `logic_ss.json` and `logic_ff.json` are written by `python3 -m benches.logic.corners` from a sign-off's model fit and DCO band table at each corner. The made-up set is `tests/cases/model_corner.json`.

Every case prints `case NAME: pass` or `case NAME: FAIL` with the reasons, then a line with its model time, cycles, events and run times. The run ends with the figures that the sign-off judges, one `name = number` line each.

| Line | Meaning |
|---|---|
| `failures` | cases that failed their check or could not run |
| `unreachable_flagged` | 1 when `unreachable_tt` ended with `cal_error` set and `lock` never up, else 0, printed only when that case runs |
| `reset_unknowns` | outputs of `pll_ctrl` with an x or z bit at any checked instant of the reset test, from the assertion of reset on |
| `cpu_minutes` | CPU time of the runner, its builds and its simulators |
| `wall_minutes` | wall time of the whole run, with three cases side by side after the builds |

The command exits with a non-zero status when a Verilator build or a simulation fails, or when the reset test gives no count. In that last case the `reset_unknowns` line is missing. A case that runs and fails its check only adds to `failures`.

Every cold start also checks that `lock` first rises after its first duty search has ended.

The plant models the duty at `clk_tile` as a base duty (51.2 % at code 32 unless a case sets it), 0.375 % a code, a drift a second and 0.2 of duty a volt of supply change, and the detector at cycle resolution: two identical two-pole filters with poles at 90 MHz on the clock's average and on vdd/2, and a comparator with a residual of 0.05 % of duty that reads a seeded random bit while `dcc_az` is high and in the cycle after it falls. The detector's output is driven at each rising edge of `clk_ref` from the `duty` and `dcc_az` that the logic shows then.

Each case leaves `build/logic/<case>/result.json` (verdict, reason and figures), `result.npz` (Tin, D, frequency, band, fine word, supply, duty code, `dcc_high` and status word of every cycle, and the masked Stops) and `sim.log`. The Verilator models are built once per parameter set in `build/logic/pll_ctrl_<hash>/`, and the reset test compiles and runs in `build/logic/reset/` (`compile.log`, `sim.log`).

`tests/test_logic_reset.py` checks the reader of the reset count on good, missing and garbled logs, runs the real reset test for a count of 0, and applies the deliberate test bug `tests/cases/reset_tb_write_error_unreset.patch`, which leaves the write error flop without reset, to a copy of `rtl/`, where the count must rise above 0.
