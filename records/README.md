# Long records

## 1. Operation

The records are runs too long for CI, kept in doc/records/ whatever their result. The DC transfer record runs on the transistors, with the fitted Verilog-A model beside them, and the encoder record runs on the model. `make records` runs the model bench at each corner that a record needs, `signoff sim signoff/pelora.toml model --corner C --out build/records/C/fit -j 1`, and then the records of that corner:

    tclsh records/record.tcl dc_transfer C build/records/C/fit doc/records/dc_transfer_C.rst
    tclsh records/record.tcl encoder C build/records/C/fit doc/records/encoder_C.rst

The corners are set by two make variables.

| Variable | Default | Record |
|---|---|---|
| `DC_CORNERS` | tt ss_cold ss_hot ff_cold ff_hot | dc_transfer_C.rst |
| `ENCODER_CORNERS` | tt ss_hot | encoder_C.rst |

`make records ENCODER_CORNERS=` writes the DC records alone.

record.tcl reads the fit from build/records/C/fit/spec/model/C/ (the corner's header, the transistor netlists, the compiled model and its card) and runs the decks of this folder in build/records/C/, one ngspice thread each. Every run folder gets the kit's start-up file and a fixture.spice, which places either the fitted model or the transistors (tia_core and tia_bias extracted, under spice/pelora_tia.spice) between the sources of bench/sources.inc. The exit status is 0 for a record without a miss and 1 for a record that lists one. A missing file, an unreadable card or waveform, an ngspice error, an incomplete run or a seed that did not take writes no record and exits with 2.

The two records run the decks below.

| Record | Deck | Runs |
|---|---|---|
| dc_transfer_C.rst | dc_transfer.sp | 0 to 6 uA in 10 nA steps on the transistors and on the model |
| encoder_C.rst | encoder.sp | 2000 edges with input noise on the model, twice, and the first 6 edges without noise on the model and on the transistors |

On one thread, on a machine shared with other runs, the transistor sweep of a DC record takes 7 s to 15 s (the longest at ss_cold) and an encoder record about 2 min. The model bench takes about 1 min a corner, and `make records ENCODER_CORNERS=` took about 6 min for the five DC records.

## 2. Measurements

The DC figures are those of the transistors. The chord error is the slope from the dark point to each sweep point against Rf's own value at that point, as the zt_error row takes it: the change of V(OUT) - V(IN) over the change of Rf's current, which is the photocurrent plus the current of the photodiode's 1 GOhm shunt in bench/sources.inc. Its largest magnitude over 0 to 4 uA is held to the zt_error limit of 0.5 %. The clip begins where the chord error first reaches -1 %, which puts OUT 1 % of the ideal swing below the line of slope Rf through the dark point. It is interpolated between sweep points. The best straight line is a least-squares fit over the whole sweep. OUT of the model is compared with the transistors at the dark point, at 4 uA and at the end of the sweep, or at the first point past the clip.

Below its knee the model gives zt times the photocurrent exactly, and the model bench takes zt from the transistors' chord to 4 uA. The model's chord error against its card's zt is therefore near zero by construction. The DC record gives it, with the model's clip, only as the model's own figures.

The encoder pattern is the encoder testbench's, 0 to 4 uA at 250 kHz with 20 ns edges. The model's white_noise is silent in a transient, so the deck adds a current source at IN with trrandom gaussian samples every 10 ns of sigma = sqrt(in_psd / (2 x 10 ns)), seeded by the first `.option seed` of the deck. The model's input voltage noise en is drawn the same way from en_psd and enters IN as the current 2 pF d(en)/dt, which is what it gives through the photodiode's capacitance in the model. It is smoothed by 5 ns (32 MHz, above which the model's response has fallen by more than 20 dB), and its samples fall 5 ns after those of the current noise, because the current spikes of its bare steps, and two trrandom sources that step at the same instants, each stop the model's transient with a time step too small. Input edges are the crossings of half the input's swing. Each settled level is OUT averaged over the 200 ns before the next input edge starts, and each step between two levels is compared with 4 uA through the card's zt. The worst error is held to the function row's limit of 1 %, and the typical error is the median magnitude. Each delay runs from the input's 50 % point to OUT's crossing of the middle between the levels on either side of the edge. The transient runs with a 10 ns step, which at tt puts every delay about 0.1 ns later on the model and 0.04 ns later on the transistors than a 1 ns step does.

## 3. Tests

`tclsh tests/records_test.tcl` tests the measurements without a simulation. Each case in tests/cases/records/ names a measure, either settings of a synthetic waveform or an input file, and the figures expected within an absolute tolerance, or `fails`. The synthetic waveforms are written to build/tests/records/ in ngspice's wrdata layout and read back through the records' own reader. A synthetic DC sweep puts IN where Rf and the photodiode's shunt hold it, V(OUT) - V(IN) = Rf (i + V(IN) / 1 GOhm), with Rf equal to the slope of OUT unless the case sets it. The script prints one line per case and `records: N passed, M failed`, and exits with 1 when a case fails that tests/cases/records/misses.txt does not list. The cases are listed below.

| Case | Input | Known answer |
|---|---|---|
| encoder_delays | 30 ns rising and 50 ns falling delay | Means 30 and 50 ns, no spread, no step error |
| encoder_jitter | Rising 28, 32, 30, 30 ns and falling 50, 53, 47 ns, cycled | Sigma 1.633 and 2.449 ns, peak-to-peak 4 and 6 ns |
| encoder_settled | Every step 0.6 % short | Worst -0.6 %, typical 0.6 % |
| encoder_creep | A tenth of each step rises until the next edge | Worst -1.0363 %, mean -1.0103 % |
| encoder_worst_first | Edge 1 at 1.5 %, the others at 0.2 % | Worst 1.5 % at edge 1 |
| encoder_worst_last | Edge 20 at -1.2 %, the others at -0.2 % | Worst -1.2 % at edge 20 |
| encoder_flat | No input step | Fails |
| encoder_missing | No file | Fails |
| encoder_garbled | nan in OUT | Fails |
| dc_curve | 0.3 V + 100 kOhm (i - 1000 i^2) | Chord -0.4 % at 4 uA, line 99.4 kOhm, deviation -0.599 mV, no clip |
| dc_offset | 10 uV above the line past zero light | Chord +1 % at 10 nA |
| dc_clip | Clipped at 0.8 V | Clip at 5.0505 uA, check point 5.06 uA |
| dc_rf_own | OUT at 100 kOhm, Rf 99 kOhm | Chord +1.0101 %, Rf 99 kOhm |
| dc_card_rf | The same against the card's 100 kOhm | Chord 0 |
| dc_missing | No file | Fails |
| dc_garbled | A line cut short | Fails |
| dc_no_input | No V(IN) column | Fails |
| card_values | Continued card with meg and m suffixes | zt, vos, f0, in_psd, en_psd, sigma 4.1833 nA and 167.332 uV |
| card_garbled | zt typed with a letter l | Fails |
| card_no_psd | No in_psd | Fails |
| card_no_en | No en_psd | Fails |

## 4. Operating record

The operating record holds the figures that a user of the front end needs beyond the datasheet's rows, run on the transistors (tia_core and tia_bias extracted, the ALC's DAC, comparator and standard cells as schematics) rather than on the model. `make operating` makes the model bench's run folder at each of the five corners (tt, ss_cold, ss_hot, ff_cold and ff_hot) with the same `signoff sim` command as `make records`, and makes it again only when the netlists, the layout, the top or the model bench are newer than its stamp build/records/C/fit.done. It then runs one script for all corners:

    tclsh records/operating.tcl build/records doc/records/operating.rst

operating.tcl reads the corner's header and the extracted netlists from build/records/C/fit/spec/model/C/ and runs the decks below in build/records/C/operating/. Every run folder gets the kit's start-up file with `set num_threads=1`, a copy of the header with the run's supply and temperature, and a fixture.spice that places the front end as in dc_transfer.sp. The decks that sweep a list read it from a settings.inc that the script writes, so the lists are set once, in the script. A missing file, an ngspice error, an unread output or a run whose read-back temperature or supply differs from the one asked for writes no record and exits with 2.

With the five run folders already made, the script took about 16 min on one thread, most of it in the bias sweeps, and each run folder that has to be made adds about a minute.

| Deck | Runs | Figures |
|---|---|---|
| operating_ac.sp | 0 uA, photodiode of 1, 2, 4 and 6 pF against loads of 1, 5 and 20 pF | -3 dB bandwidth and peaking |
| operating_psrr.sp | 1 V of AC on VDD, 1 kHz to 100 MHz | rejection at 1 kHz, 100 kHz and 1 MHz, and its lowest value |
| operating_zout.sp | 1 A of AC into OUT with the 5 pF load in place | impedance at 1 kHz, 1 MHz and 10 MHz |
| operating_dc.sp | 0 to 15 uA in 10 nA steps at every corner, at tt with 1.0 V and 1.32 V, and at tt with -40 C and 105 C | linear range, clip, chord from 0 to 4 uA and its drift |
| operating_bias.sp | IBIAS from 0.5 to 1.5 uA in 0.1 uA steps, pelora_tia_fe with the Tian probe of bench/tian.inc | bandwidth, peaking, phase margin and error against Rf |

Each deck writes its vectors with wrdata, and the measures are made in Tcl. The bandwidth and the peaking use the procedures of the model bench. The linear range ends where the chord error against the small-signal line (through the dark point, with the chord slope to 0.5 uA) first reaches 0.5 %. The sweep must end with OUT flat, past the clip. The phase margin is 180 deg plus the loop gain's phase where its magnitude first falls through one, and a loop gain that starts more than 90 deg from zero phase is refused.

`tclsh tests/operating_test.tcl`, run by `make test` and ahead of `make operating`, tests these measures without a simulation. Each case in tests/cases/operating/ names a measure, settings of a synthetic input written to build/tests/operating/ in wrdata's layout, and the figures expected within an absolute tolerance, or `fails`. `garble nan N` puts nan in line N of the written input and `garble cut N` cuts that line short. The report and the exit status follow records_test.tcl, with the listed misses in tests/cases/operating/misses.txt. The cases are listed below.

| Measure | Cases | Known answer |
|---|---|---|
| response | response_flat, response_peaked | Two poles of Q 0.7071 at 2 MHz, 3.0 dB down at 1.99763 MHz without peaking, and of Q 1 at 1 MHz, 1.27119 MHz and 1.249 dB |
| response | response_no_fall, response_garbled, response_missing | Fails |
| rejection | rejection_worst_last, rejection_worst_first, rejection_worst_middle | Lowest rejection at 100 MHz (39.957 dB), at 1 kHz (40.043 dB) and at 1 MHz (20 dB), with the three spot values |
| rejection | rejection_short_sweep, rejection_garbled | Fails |
| impedance | impedance_rising | 15 Ohm with a zero at 300 kHz, 15.00008, 52.2015 and 500.225 Ohm |
| impedance | impedance_missing | Fails |
| loop | loop_45, loop_60 | 44.9996 deg at 798.124 kHz and 59.9999 deg at 460.715 kHz, the loop testbench's own cases |
| loop | loop_reversed, loop_below_one, loop_garbled | Fails |
| chord | chord_in_rises, chord_in_falls | IN moving 1 kOhm with the photocurrent, +1.0102 % and -0.9902 % |
| chord | chord_worst_first, chord_worst_last | Largest error at 0.5 uA (+0.1101 %) and at 4 uA (-0.2394 %) |
| chord | chord_garbled | Fails |
| linear | linear_compressing, linear_expanding | OUT = 0.3 V + 100 kOhm (i - 1000 i^2) clipped at 0.9 V reaches -0.5 % at 5.4975 uA, and with + 1000 i^2 reaches +0.5 % at 5.5025 uA |
| linear | linear_no_clip, linear_wrong_temperature, linear_garbled, linear_missing | Fails |
| drift | drift_positive, drift_negative, drift_bowed | +150, -300 and a bowed 111 ppm/K (33 cold, 178 hot) |
| drift | drift_wrong_temperature | Fails |
| span | span_low_first, span_low_last, span_both_ends, span_margin_last | Allowed IBIAS span with the failing corner first or last, and an end open where the sweep ends |
| span | span_nominal_fails, span_short | Fails |
