# Bench measurement tests

## 1. Operation

The figures of the benches in `bench/` are computed by control-language code in the decks. This code is tested on known inputs by `tclsh tests/run.tcl` (also run by `make test`). For every case the runner reads the bench deck and inlines the files that it includes. Includes of the product netlists (`spice/` and `build/xschem/`) are dropped, and a stand-in for the instantiated cells is placed in front of the bench text. The stand-ins are small subcircuits of ideal R, L, C, E, F, G and H elements with the ports of the product cells, so every figure has a closed-form answer. The deck also receives `.param vdd=1.2` and `.temp 27`. The kit model libraries (`mos_tt`, `res_typ`, `cap_typ`) are added when the bench itself places kit devices.

Each deck is run as `ngspice -b` in `build/tests/`, with the kit's `.spiceinit` and `set num_threads=1`, and a 300 s time-out. Every `name = value` line of the output is taken as a figure. A name printed twice must meet its expected value both times. Cases named on the command line (`tclsh tests/run.tcl loop_45 loop_60`) run alone.

## 2. Case files

A case is a file `tests/cases/NAME.case` with one statement a line.

| Statement                       | Meaning                                                   |
|---------------------------------|-----------------------------------------------------------|
| `bench NAME`                    | Deck `bench/NAME.sp`                                      |
| `standin FILE ...`              | Stand-in files from `tests/cases/`, placed before the deck |
| `replace OLD \| NEW`            | Text OLD of the inlined deck becomes NEW                  |
| `expect FIGURE VALUE TOLERANCE` | The figure must be printed within the absolute tolerance  |
| `missing FIGURE`                | The figure must not be printed, or ngspice must fail      |

All `replace` lines of a case are applied at once, so two of them can swap a pair of texts, and an OLD that does not occur is a runner error. An `expect` fails when ngspice exits with an error, even if the value is right. A missing ngspice, `timeout` or `PDK_ROOT`, a missing file, a deck that does not parse and a time-out fail the case in every form.

## 3. Results

The runner prints one line per case and closes with `tests: N passed, M failed`. The exit status is 1 when a case fails that is not listed in `tests/cases/misses.txt`.

| Line   | Meaning                                                        |
|--------|----------------------------------------------------------------|
| `PASS` | Every check holds (a listed case that passes says so)          |
| `FAIL` | A check does not hold, counted in M                            |
| `MISS` | A check of a case in `misses.txt` does not hold, not counted   |

## 4. Cases

The cases and their stand-ins are listed in the table below. Where a bench picks the worst of several values, one stand-in puts the worst value first and another puts it last. The loop cases hold the Tian probe's shared control lines (`bench/tian.inc`) in both benches that use them. A loop of known margin must read within 0.05 degrees, and a pair of runs in the other order, or with one injection at zero, must give no margin at all.

| Case                  | Stand-in                    | Known answer                                                                  |
|-----------------------|-----------------------------|-------------------------------------------------------------------------------|
| `dc_gain`             | `tia_gain`                  | Gain 100: `zt_error_pct` 0.9902, `rf_kohm` 100, both output levels            |
| `dc_first`            | `tia_first`                 | Worst chord at the first point (gain 50 there): 1.9610                        |
| `dc_last`             | `tia_last`                  | Worst chord at the last point: 0.2146                                         |
| `dc_rising`           | `tia_rising`                | Positive error: 1.0102 with `rf_kohm` 99                                      |
| `dc_follower`         | `tia_follower`              | Gain 1, large input swing: 50.0025 with `rf_kohm` 100                         |
| `dc_open`             | `tia_open`                  | OUT floating: no `zt_error_pct`                                               |
| `dc_short`            | `tia_short`                 | No operating point: no `zt_error_pct`                                         |
| `encoder_gain`        | `tia_gain`                  | `step_error_pct` 0.9902, `rf_kohm` 100                                        |
| `encoder_rising`      | `tia_rising`                | Positive error: 1.0102                                                        |
| `encoder_slow`        | `tia_slow`                  | 400 ns pole, unsettled step in the windows: 1.7809                            |
| `encoder_follower`    | `tia_follower`              | Gain 1: 50.0025 with `rf_kohm` 100                                            |
| `encoder_open`        | `tia_open`                  | OUT floating: no `step_error_pct`                                             |
| `encoder_short`       | `tia_short`                 | No operating point: no `step_error_pct`                                       |
| `copy_plus`           | `tail_plus`, `out_minus`    | Copy errors +2 and -2 %, offsets +2 and -3 mV, probe voltages                 |
| `copy_minus`          | `tail_minus`, `out_plus`    | Copy errors -2 and +2 %, offsets -2 and +3 mV                                 |
| `copy_open`           | `tail_open`, `out_minus`    | X unconnected: no `tail_error_pct`, output mirror still -2 %                  |
| `bias_worst_last`     | `bias_worst_last`           | Sinks +2, +1 and -3 %: `sink_error_pct` 3, bottom VDS, `v_ibias` 0.302692     |
| `bias_worst_first`    | `bias_worst_first`          | Sinks -3, +1 and +2 %: `sink_error_pct` 3                                     |
| `bias_open`           | `bias_open`                 | IO unconnected: `io_error_pct` -100, `sink_error_pct` 100                     |
| `bias_no_reference`   | `bias_no_reference`         | IBIAS unconnected: no `sink_error_pct`                                        |
| `bias_short`          | `bias_short`                | No operating point: no `sink_error_pct`                                       |
| `ac_pole`             | `tia_pole`                  | 2 MHz pole: `bw_mhz` 1.9953, no peaking, 100 kOhm                             |
| `ac_peak`             | `tia_peak`                  | Q = 1 at 1 MHz: `bw_mhz` 1.2712, peaking 1.249 dB                             |
| `ac_flat`             | `tia_flat`                  | No 3 dB point: no `bw_mhz`                                                    |
| `ac_open`             | `tia_open`                  | OUT floating: no `bw_mhz`                                                     |
| `yield_wide`          | `tia_wide`                  | 4 MHz pole, no error: `yield_bw_mhz` 3.9905, `meets` 1                        |
| `yield_pole`          | `tia_pole`                  | 2 MHz pole: 1.9953 MHz, `meets` 0                                             |
| `yield_gain`          | `tia_gain`                  | Gain 100: error 0.9902, closed-loop pole 80.18 MHz, `meets` 0                 |
| `yield_flat`          | `tia_flat`                  | No 3 dB point: `yield_bw_mhz` 0, `meets` 0                                    |
| `yield_follower`      | `tia_follower`              | Gain 1, large input swing: 50.0025                                            |
| `yield_offset_plus`   | `tia_offset_plus`           | +2 mV input offset: `offset_mv` 2.0302 (Rf carries the shunt's 0.3 nA)        |
| `yield_offset_minus`  | `tia_offset_minus`          | -3 mV input offset: `offset_mv` -2.9703                                       |
| `yield_offset_short`  | `tia_short`                 | No operating point: no `offset_mv`                                            |
| `noise_resistor`      | `tia_quiet`                 | 4kT/R of 100 kOhm and 1 GOhm over 1 kHz to 2 MHz: 0.5757 nA                   |
| `supply_load`         | `tia_supply`                | 100 uA active, 1 uA powered down, plus 1.007 uA into IBIAS                    |
| `startup_wake`        | `tia_wake`                  | 1 us pole released at 35 us: `settle_us` 4.81, final value the DC point       |
| `startup_offset`      | `tia_wake_offset`           | DC point 10 mV above 0.3 V + 2 uA x 100 kOhm: `settle_us` 4.83                |
| `startup_follower`    | `tia_follower`              | Follower, half the transimpedance at DC: 1000                                 |
| `startup_stuck`       | `tia_stuck`                 | 1 s pole, never wakes: 1000                                                   |
| `startup_nopd`        | `tia_nopd`                  | PD ignored, high before the release: 1000                                     |
| `startup_open`        | `tia_open`                  | OUT floating: 1000                                                            |
| `startup_dead`        | `tia_dead`                  | OUT held at 0 V: 1000                                                         |
| `loop_45`             | `tia_loop45`                | Gain 1000, poles at 1130.44 Hz and 795.854 kHz: 44.9996 deg at 798.124 kHz    |
| `loop_60`             | `tia_loop60`                | First pole at 532.398 Hz: 59.9999 deg at 460.715 kHz                          |
| `loop_reversed`       | `tia_loop60`                | Current injection run first: no `pm_deg`                                      |
| `loop_no_current`     | `tia_loop60`                | Current injection at zero: no `pm_deg`                                        |
| `loop_no_voltage`     | `tia_loop60`                | Voltage injection at zero: no `pm_deg`                                        |
| `acm_loop_45`         | `tail_loop45`, `out_loop60` | Tail 44.9998 deg at 5.32025 MHz, both output loops 59.9999 deg at 3.07113 MHz |
| `acm_loop_60`         | `tail_loop60`, `out_loop45` | The same loops the other way round                                            |
| `acm_loop_reversed`   | `tail_loop45`, `out_loop60` | Current injection run first: no `tail_pm_deg`, no `out_pm_deg`                |
| `acm_loop_no_current` | `tail_loop45`, `out_loop60` | Tail current injection at zero: no `tail_pm_deg`, output loops 59.9999 deg    |
| `acm_loop_no_voltage` | `tail_loop45`, `out_loop60` | Output voltage injections at zero: no `out_pm_deg`, tail 44.9998 deg          |
| `alc_ideal`           | `alc_ideal`                 | 20 nA left after each search: 0.3152 LSB, 8.5 us, 100 kOhm, every code 83     |
| `alc_worst_last`      | `alc_worst_last`            | 1 % of the ambient current left, worst at 7.9 uA: 1.2593 LSB                  |
| `alc_worst_first`     | `alc_worst_first`           | Residual below dark, worst at 0.3 uA: 4.8 LSB                                 |
| `alc_half_gain`       | `alc_half_gain`             | 50 kOhm: `zt_kohm` 50, `residual_lsb` 1000                                    |
| `alc_no_done`         | `alc_no_done`               | DONE never rises: `search_us` and `residual_lsb` 1000                         |
| `alc_wake_ideal`      | `alc_wake_ideal`            | 20 nA left after the search: 0.3152 LSB, 8.5 us, 100 kOhm, code 83            |
| `alc_wake_late`       | `alc_wake_late`             | DAC gate line falling 20 mV/us from the PD release: OUT 49.9 mV, 40.0208 LSB  |
| `alc_wake_no_done`    | `alc_wake_no_done`          | DONE never rises: `search_us` and `residual_lsb` 1000                         |
| `alc_wake_half_gain`  | `alc_wake_half_gain`        | 50 kOhm: `zt_kohm` 50, `residual_lsb` 1000                                    |
| `alc_wake_done_first` | `alc_wake_ideal`            | START 12 us after the release, after DONE: 1000                               |
| `alc_wake_no_start`   | `alc_wake_ideal`            | START 40 us after the release, after the run: 1000                            |
| `alc_ready_rc`        | `alc_ready_rc`              | 2 us pole on IL: 15.58, 10.85 and 7.62 us after the ramp and the releases     |
| `alc_ready_slow`      | `alc_ready_slow`            | 20 us pole, still moving at each segment's end: 1000                          |
| `alc_ready_dead`      | `alc_ready_dead`            | IL held at VSS: 1000                                                          |
| `alc_noise_dac`       | `alc_noise_dac`             | 25 kOhm at IN with code 127, through the bench's VREF: 1.1622 nA              |
| `alc_noise_open`      | `alc_noise_open`            | DAC that cancels nothing, OUT 794 mV up: `added_na` 1000                      |
| `alc_idle`            | `alc_idle`                  | 4.012 uA with ALC low, 6.012 uA with ALC high                                 |
| `alc_idle_dead`       | `alc_idle_dead`             | No more current with ALC high: 1000                                           |
| `alc_dac_ideal`       | `alc_dac_ideal`             | Exact 62.5 nA steps: DNL and INL 0, half 31.25 nA, 0.2 nA leak, compliance 0.6 V |
| `alc_dac_msb_low`     | `alc_dac_msb_low`           | MSB 2 % low: DNL 1.2829 and INL 0.6414 LSB at mid-scale, LSB 61.870 nA        |
| `alc_dac_first`       | `alc_dac_first`             | Worst step at the first code: DNL and INL 0.4941 LSB                          |
| `alc_dac_last`        | `alc_dac_last`              | Worst step at the last code: DNL and INL 0.4941 LSB                           |
| `alc_dac_dead`        | `alc_dac_dead`              | No current at any code: DNL, INL and leak 1000                                |
| `alc_cmp_plus`        | `alc_cmp_plus`              | Offset +1 mV: Q first high at strobe 61, 5.5 ns from CLK, 3 uA idle, 0 nA under PD |
| `alc_cmp_minus`       | `alc_cmp_minus`             | Offset -2 mV: the sign survives                                               |
| `alc_cmp_stuck`       | `alc_cmp_stuck`             | Q never rises: `offset_mv` and `t_decide_ns` 1000                             |
| `alc_kick_rise`       | `alc_kick_rise`             | 2 mV after the rising edge, 0.8 mV after the falling one: 2.0 mV              |
| `alc_kick_fall`       | `alc_kick_fall`             | The larger step after the falling edge: 2.0 mV, 0.8 mV on the rise            |
| `alc_kick_low`        | `alc_kick_low`              | The comparator never decides high: 1000                                       |
| `alc_kick_flat`       | `alc_kick_flat`             | OUT at IN, no current through the front end: 1000                             |
| `dc_low_ideal`        | `low_ideal`                 | 25 kOhm only with GAIN_SW high: errors 0, 25 kOhm, 0.7000075 V at 16 uA       |
| `dc_low_bent`         | `low_bent`                  | 25 kOhm (1 + 0.01 I/16 uA): 0.9842 % against zero current, +1.9684 % incremental |
| `dc_low_soft`         | `low_soft`                  | The same bend negative: 0.9845 %, -1.9691 %                                   |
| `dc_low_short`        | `tia_short`                 | No operating point: no figure                                                 |
| `gain_switch_rc`      | `gain_rc`                   | A 1.005 us pole: 2.048 % at 5 us and 110.97 % at 1 us, worst on the first edge |
| `gain_switch_slow_fall` | `gain_slow_fall`          | A 2.01 us pole after falls only: 5.588 % and 45.25 %, worst on a later edge    |
| `gain_switch_dead`    | `gain_dead`                 | OUT never moves with GAIN: 1000                                               |
| `gain_switch_swapped` | `gain_swapped`              | GAIN high selects 100 kOhm: 1000                                              |
| `gain_switch_short`   | `gain_short`                | No operating point: no figure                                                 |

Each derived value is explained in a comment at the top of its case file.


## 4a. Search logic cases

The search logic's two command benches (`bash scripts/sar.sh bench` and `bash scripts/sar.sh reset`) print `failures = N` and `unknown_outputs = N`. Their script is tested by `bash tests/sar/cases.sh` (also run by `make test`), which runs it in a fresh copy of the logic's files under build/sar/cases/ for each case and prints one line per case, PASS or MISS, with `sar cases: N passed, M missed` last. It exits non-zero on a miss.

| Case                 | Copy                                                          | Known answer                            |
|----------------------|---------------------------------------------------------------|-----------------------------------------|
| `correct`            | the logic as it is                                            | `failures = 0`, `unknown_outputs = 0`   |
| `wrong_sense`        | the planted fault `sar_keeps_bit_on_wrong_sense` applied      | `failures` above 0                      |
| `done_without_reset` | `tests/cases/sar/done_without_reset.patch`: DONE's flop left out of reset | `unknown_outputs` above 0   |
| `missing_rtl`        | rtl/alc_sar.sv removed                                        | both benches exit non-zero              |
| `garbled_rtl`        | rtl/alc_sar.sv cut off after 2000 characters                  | the bench exits non-zero                |
| `no_figure`          | the testbench's figure line removed                           | the bench exits non-zero                |

## 5. Listed misses

The following cases are listed in `misses.txt` because they show a fault of the bench, not of the stand-in.

| Case               | Fault                                                                                   |
|--------------------|-----------------------------------------------------------------------------------------|
| `dc_open`          | A floating OUT gives `zt_error_pct` = 100 from the transient-op fallback instead of no figure |
| `encoder_open`     | A floating OUT gives `step_error_pct` = 100 in the same way                              |

## 6. Layout rules

`scripts/layout_rules.py GDS [CELL]` measures two rules of the kit on its own, on the flattened cell (the top cell by default): LU.b and the spacing beside wide lines on Metal1 to Metal5 and TopMetal2. It prints one line `RULE violations = N` for each rule and exits with 1 when any count is not zero. A missing or unreadable file, a missing cell, several top cells with none named, an interpreter without `klayout.db` and a cell without Activ or Metal1 are refused with status 2, and then no count is printed. `make rules` runs the script on `build/layout/tia_core.gds`, and `make rules-test` runs its tests (`tests/layout_rules_test.py`).

The shapes are read from the drawing layers of the kit's layer table.

| Layer       | GDS    | Layer     | GDS     |
|-------------|--------|-----------|---------|
| Activ       | 1/0    | Metal1    | 8/0     |
| Cont        | 6/0    | Metal2    | 10/0    |
| nSD.block   | 7/21   | Metal3    | 30/0    |
| pSD         | 14/0   | Metal4    | 50/0    |
| IND         | 27/0   | Metal5    | 67/0    |
| NWell       | 31/0   | TopMetal2 | 134/0   |
| PWell.block | 46/21  | DigiSub   | 60/0    |

An N+ area is Activ outside pSD and nSD.block that lies in PWell, which is the cell's extent outside NWell and PWell.block with the DigiSub outline cut out, as in the kit's deck. A substrate tie is pSD Activ in PWell that holds a contact. The ties are grown by a 256-sided polygon inscribed in a 20 um circle, and each N+ area with any part outside that reach counts as one LU.b violation. The kit's deck passes an area that comes within 20 um of a tie at any one point and takes pSD Activ without a contact as a tie, so this measurement is the stricter one.

The wide part of a line is what remains after shrinking it by half the width limit and growing it back, so a line exactly at the limit is not wide. A violation is an edge of the layer that faces an edge of a wide part closer than the space, with a projected run above the run limit. Markers that touch are counted once, and TopMetal2 inside IND is never taken as wide. The check runs without shielding, because the edges of the wide parts lie on the lines' own edges and would hide every pair. The kit's own deck, run by hand through the kit's KLayout DRC runner (KLayout 0.30.12), flagged none of the cases `m1_wide_021`, `metal_023`, `m3_wide_050` and `tm2_wide_490` below.

The limits are those of the kit's rules, as the following table gives them.

| Rule         | Layer              | Wider than | Run above | Space at least |
|--------------|--------------------|------------|-----------|----------------|
| M1.e         | Metal1             | 0.30 um    | 1 um      | 0.22 um        |
| M1.f         | Metal1             | 10 um      | 10 um     | 0.60 um        |
| M2.e to M5.e | Metal2 to Metal5   | 0.39 um    | 1 um      | 0.24 um        |
| M2.f to M5.f | Metal2 to Metal5   | 10 um      | 10 um     | 0.60 um        |
| TM2.bR       | TopMetal2          | 5 um       | 50 um     | 5 um           |

LU.b allows at most 20 um from every part of an N+ area to a substrate tie.

## 7. Layout rule cases

A case is a file `tests/cases/layout_rules/NAME.case` with one statement a line. The runner writes its GDS with `klayout.db` to `build/tests/layout_rules/` (dbu 1 nm, one top cell `test`) and runs the script on it with the same interpreter and a 300 s time-out.

| Statement                 | Meaning                                                                      |
|---------------------------|------------------------------------------------------------------------------|
| `box LAYER X1 Y1 X2 Y2`   | Rectangle in um on a layer of the table above                                |
| `child DX DY`             | Later boxes go into one subcell, placed at DX DY                             |
| `cell NAME`               | Cell name passed to the script                                               |
| `input missing`           | No file is written                                                           |
| `input garbled`           | A line of text is written in place of the GDS                                |
| `input truncated`         | The GDS is cut off after half its length                                     |
| `expect RULE COUNT`       | The rule must print this count (every other rule must print 0)               |
| `status CODE`             | Exit status of the script                                                    |
| `refusal TEXT`            | With status 2, the error must contain TEXT, and no count may be printed      |

Every rule line must be printed exactly once, unless the case is refused. A statement that does not parse, a case without a status and a status that does not match the expected counts fail. The runner prints one line per case as in section 3, closes with `rules: N passed, M failed`, and exits with 1 when a case fails that is not listed in `tests/cases/layout_rules/misses.txt`. No case is listed there.

The cases and their known answers are listed in the table below. Each distance is explained in a comment at the top of its case file, and every case that is not refused carries a substrate tie with a Metal1 pad, so that the required layers are present.

| Case                   | Layout                                                                      | Known answer     |
|------------------------|-----------------------------------------------------------------------------|------------------|
| `lu_tie_near`          | Far edge of a 2 um N+ area 19.9 um from a tie                               | pass             |
| `lu_tie_far`           | The same at 20.1 um (near edge 18.1 um)                                     | LU.b 1           |
| `lu_diagonal_near`     | Farthest N+ corner 19.898 um from the tie's corner, on the diagonal         | pass             |
| `lu_diagonal_far`      | The same at 20.103 um, which a square reach would pass                      | LU.b 1           |
| `lu_long_area`         | 30 um N+ area with a tie 0.1 um beyond one end                              | LU.b 1           |
| `lu_two_sides`         | One tie, N+ areas at 19.9 um on the left and 20.1 um on the right           | LU.b 1           |
| `lu_two_sides_swapped` | The same with the sides swapped                                             | LU.b 1           |
| `lu_nwell`             | N+ area inside NWell, no tie at all                                         | pass             |
| `lu_no_contact`        | pSD Activ 3 um away without a contact                                       | LU.b 1           |
| `lu_child_tie`         | Tie in a placed subcell, 19.9 um only after the placement                   | pass             |
| `m1_wide_021`          | 0.5 um Metal1 lines 0.21 um apart over a run of 1.1 um                      | M1.e 1           |
| `m1_wide_023`          | The same at 0.23 um                                                         | pass             |
| `m1_narrow_018`        | Lines exactly 0.30 um wide, 0.18 um apart over 5 um                         | pass             |
| `m1_width_031`         | The same with one line 0.31 um wide                                         | M1.e 1           |
| `m1_wide_narrow`       | Wide line left, 0.2 um line right, 0.2 um apart                             | M1.e 1           |
| `m1_narrow_wide`       | The same with the sides swapped                                             | M1.e 1           |
| `m1_run_100`           | Wide lines 0.2 um apart over a run of exactly 1 um                          | pass             |
| `m1_notch`             | One U-shaped line, 0.5 um arms 0.21 um apart                                | M1.e 1           |
| `m1_wide_10um`         | 10.5 um Metal1 lines 0.5 um apart over 12 um                                | M1.f 1           |
| `m2_width_039`         | Metal2 lines exactly 0.39 um wide, 0.21 um apart                            | pass             |
| `m2_width_040`         | The same with one line 0.40 um wide                                         | M2.e 1           |
| `metal_023`            | 0.5 um pairs 0.23 um apart over 1.1 um on Metal1 to Metal5                  | M2.e to M5.e 1   |
| `m3_wide_050`          | 10.5 um Metal3 lines 0.5 um apart over 12 um                                | M3.f 1           |
| `m3_wide_061`          | The same at 0.61 um                                                         | pass             |
| `m3_short_run`         | The same at 0.5 um over a run of 9.5 um                                     | pass             |
| `m3_width_10um`        | Lines exactly 10 um wide, 0.5 um apart over 12 um                           | pass             |
| `tm2_wide_490`         | 6 um TopMetal2 lines 4.9 um apart over 58 um                                | TM2.bR 1         |
| `tm2_wide_510`         | The same at 5.1 um                                                          | pass             |
| `tm2_run_50`           | The same at 4.9 um over a run of exactly 50 um                              | pass             |
| `tm2_inductor`         | `tm2_wide_490` inside IND                                                   | pass             |
| `refuse_missing_file`  | No file                                                                     | status 2         |
| `refuse_garbled`       | Text in place of GDS                                                        | status 2         |
| `refuse_truncated`     | GDS of `m1_wide_021` cut off halfway                                        | status 2         |
| `refuse_no_activ`      | Metal1 only                                                                 | status 2         |
| `refuse_no_metal1`     | Activ only                                                                  | status 2         |
| `refuse_no_cell`       | Cell `nocell` named                                                         | status 2         |

## 8. Crossings report

`crossings/report.tcl` turns the crossings run (`make crossings`) into its generated document. `tclsh crossings/report_test.tcl`, which `make crossings` runs first, feeds it a two-crossing run made of `tests/cases/crossings/` (`config.toml`, `report.json`, `values.csv`), each case with its own edits of those files. The script must either write the table rows listed below or fail.

| Case                | Edit                                                      | Known answer                                                       |
|---------------------|-----------------------------------------------------------|--------------------------------------------------------------------|
| `known_answer`      | none                                                      | Worst of two prints in both orders, margins 20, -10, -20 and 10 mV |
| `miss`              | `phase_margin` 48 at `b_hot`, failed by signoff           | Listed as a miss, 48.0 against at least 50                         |
| `no_figure`         | `startup` missing at `b_hot`, failed by signoff           | `none` in the table and a miss with no figure                      |
| `sigma_miss`        | `copy_tail` sigma 3.5, failed by signoff                  | Listed as a miss and as missed in the sigma table                  |
| `missed_but_passed` | `phase_margin` 48 at `b_hot`, passed by signoff           | Fails                                                              |
| `failed_but_met`    | `zt_error` failed by signoff, every figure met            | Fails                                                              |
| `other_crossing`    | Output pair margin -30 mV at `a_cold`, sampled at `b_hot` | Fails                                                              |
| `no_report`         | No `report.json`                                          | Fails                                                              |
| `no_spec_check`     | No spec check in `report.json`                            | Fails                                                              |
| `no_values`         | No `values.csv`                                           | Fails                                                              |
| `garbled_values`    | Text in place of a figure                                 | Fails                                                              |
| `no_pair_vdsat`     | A pair VDSAT missing at `a_cold`                          | Fails                                                              |
| `no_sigma`          | The `copy_tail` sigma missing                             | Fails                                                              |

## 9. Model bench

`tclsh tests/model_test.tcl` (run by `make test`) holds the model bench, model/fit.tcl, and its measures in model/measure.tcl. The bench cases run the whole bench as signoff would, with `SIGNOFF_DIR` in `build/tests/model/`, the header `tests/cases/model/header.spice` (1.2 V, 27 C), an empty cell netlist, and a stand-in of pelora_tia from `tests/cases/model/` in place of spice/pelora_tia.spice (`fit.tcl --top FILE`). The stand-ins hold IN at VREF with an ideal source, sense the photocurrent through 100 kOhm, and set two poles with a series RLC whose resistor is noiseless, so that the only noise of the front end is a 100 kOhm resistor across the input ammeter. The other cases call the measures on synthetic data. The runner prints one line per case and closes with `model: N passed, M failed`. A failing case that is listed in `tests/cases/model/misses.txt` prints MISS and does not count. No case is listed.

| Case              | Input                                          | Known answer                                                             |
|-------------------|------------------------------------------------|--------------------------------------------------------------------------|
| `bench_q1`        | `tia_q1`: Q = 1 at 1 MHz, OUT held within 50 mV and VDD - 100 mV | f0 1 MHz, q 1, 3 dB at 1.271185 MHz, clip levels, 0.40714 pA/sqrt(Hz), 120 uA, 500 kOhm, model errors near zero |
| `bench_q05`       | `tia_q05`: Q = 0.5 at 3 MHz                    | f0 3 MHz, q 0.5, 3 dB at 1.926873 MHz on both views                      |
| `bench_unclipped` | `tia_unclipped`: no clip                       | fails with "OUT never stops rising", no figure                           |
| `bench_broken`    | `tia_broken`: an undefined cell                | fails on the simulation, no figure                                       |
| `table_*`         | missing file, text in a row, two columns       | refused                                                                  |
| `figure_*`        | missing figure, `nan(ind)`                     | refused                                                                  |
| `bandwidth_*`     | two poles at Q = 1 and 0.5, a flat response    | 3 dB points as above within 0.2 %, the flat one refused                  |
| `fit_peaked`, `fit_damped` | two poles at 2 MHz, Q = 1.5 and 0.3   | f0 and q within 0.2 %                                                    |
| `clip_*`          | 100 kOhm sweep clipped at 4 mV and 1.19 V, unclipped, clipped on top only | both levels, refused, refused                     |
| `delay_*`         | steps through a 100 ns pole, up and down, no step | 69.31 ns both ways, refused                                           |
| `worst_*`         | errors of 1 % and 5 % in both orders, none     | 5 % both ways, refused                                                   |

The 3 dB point solves (1 - x^2)^2 + (x/q)^2 = 10^0.3 with x = f/f0, as the ac testbench measures it.

## 10. Records

The measurements of the long records (records/record.tcl) are tested by `tclsh tests/records_test.tcl` on synthetic waveforms in `tests/cases/records/`, also run by `make test`. The cases are listed in the README of records/.

## 11. Documents

`make docs` (also run by `make test`) parses every document of doc/ and doc/records/ with docutils through `scripts/doc_check.py`, which fails on any message at warning level or above, so that a table directive without rows, a widths list that does not match its columns or a short title underline cannot land unseen. `python3 tests/doc_check_test.py` runs the script on the cases of `tests/cases/doc_check/` first.

| Case             | Input                                        | Known answer                          |
|------------------|----------------------------------------------|---------------------------------------|
| `clean`          | a title, a paragraph and a two-column table  | exit 0                                |
| `empty_table`    | a list-table directive with no rows          | exit 1, "directive is empty"          |
| `widths`         | two widths for three columns                 | exit 1, "widths do not match"         |
| `underline`      | a title underline shorter than the title     | exit 1, "underline too short"         |
| `one_bad_of_two`, `bad_first` | the clean and the empty-table case in both orders | exit 1, "1 of 2 documents" |
| `missing`        | a document that does not exist               | exit 1, "No such file"                |
| `none`           | no document named                            | exit 2                                |
