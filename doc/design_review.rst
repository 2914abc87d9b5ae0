================================================================================
design_review.rst  Findings of the plan reviews and their coverage
================================================================================

1. Findings
-----------

The plan was reviewed twice before and during the first design work. The
table lists each finding with its failing case, its severity, the fix, the
run that covers it and the figure that run gave. Every figure is from
`signoff run signoff/pelora.toml` unless another run is named. Every bench
of the front end runs with the drawn core and the drawn bias block
extracted, and the copy and mirror-loop benches run the mirrors alone as
schematics. The rows B1 and L1 to L6 come from a later review of the drawn
core and a probe of the bias block, and give the figure before and after
each repair. The rows DR14 to DR17 come from the review of the second gain
range, and their figures from CI's run of `signoff run
signoff/pelora.toml` at commit 9d15de3, with tia_gain as a schematic. The
figures of the planted fault gain_switch_narrow come from `signoff sim
signoff/pelora.toml dc_low --corner ss_cold` on a copy with its patch
applied.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, figure
   * - DR1
     - tt, copy bench: a feedback OTA small enough for its headroom has a
       copy error sigma near 5%, and one sized for matching leaves its pair
       in triode
     - high
     - Vdrop = 120 mV, a short-L NMOS pair (VT kept high by the channel
       length and the body effect) against wide PMOS loads in weak
       inversion, 10 uA a side, every matched pair at 16 um2 or more
     - rows copy_tail and copy_out, sigma 2.19% and 1.68%. The copy bench
       prints the pair's VDS against the model's VDSAT: 0.125 V against
       0.118 V at tt, 0.132 V against 0.089 V at ss_cold, and 0.124 V
       against 0.147 V at ff_hot, where the pair runs 23 mV into the
       linear region and the nominal copy error is 0.9%
   * - DR2
     - ss_hot, 4 uA: OUT at 0.747 V leaves acm_out's pass device too little
       VSD, and the 150 uA follows OUT
     - medium
     - pass device sized for the linear region (W/L = 600) with its gate
       well above VSS
     - row zt_error, 0.27% at ss_hot. The copy bench prints the pass VSD
       (0.115 V) and gate (0.40 V) at ss_hot and full-scale output
   * - DR3
     - ff corners: the mirror loops cross near 26 MHz to 49 MHz with 16 to
       36 degrees on the pass gate's own capacitance
     - high
     - a cap_cmim from each pass gate to VDD. The 0.3 pF of the plan gave
       31 to 50 degrees, so 3.0 pF is used, for a crossover near 8 MHz
     - rows tail_loop and out_loop, at least 61.0 and 62.9 degrees. Row
       startup, at most 1.75 us
   * - DR4
     - a long-channel input pair puts 2.2 pF at INN and costs the phase
       margin at ff_hot
     - high
     - input pair L = 0.3 um, W/L = 1000 in weak inversion, its gate
       counted in Cin
     - rows phase_margin (54.3 degrees at ff_hot) and bandwidth (2.51 MHz
       at ss_hot). The copy bench prints the tail node, 0.70 V at ss_cold
   * - DR5
     - ff_hot is the phase-margin corner, because gm1 falls with
       temperature while Rf and Cf are low
     - medium
     - Cf = 0.70 pF, sized for ff_hot
     - row phase_margin, lowest at ff_hot (54.3 degrees on the extracted
       core)
   * - DR6
     - negative currents and errors meet a lone maximum by their sign, a
       copy error taken as a magnitude hides its sigma, one missing
       crossing voids the yield run, and a settle time taken from one band
       edge is wrong
     - medium
     - idd_ua is the current drawn, the chord and step errors are
       magnitudes, the copy errors stay signed, the yield bench lists its
       crossings in may_fail and prints meets = 0, settle_us is the last
       sample outside the band
     - rows supply_current, zt_error, function_tt, yield_ss_cold, startup.
       The own tests (`tclsh tests/run.tcl`) cover each of these on known
       inputs, 42 cases, two of them listed misses
   * - DR7
     - the model's clip level and second pole would come from no bench
     - medium
     - the model bench runs its own dc, ac, noise and step decks on the
       extracted core at each corner. The dc deck sweeps the photocurrent
       from -8 uA to 20 uA and takes both clip levels where OUT stops
       moving, failing when it never does, and q comes from a fit of the
       magnitude up to the -3 dB point at 0 and 4 uA
     - row model_bandwidth, at most 1.21 % at ss_hot in the front-end run
       at commit 35e8db0. The planted fault cf_twice_its_units damps the
       loop, so that the model fitted at tt goes from an f0 of 3.20 MHz and
       a q of 0.70 to 3.06 MHz and 0.37 (figures of the review of rows M1
       to M5), and it is caught by the bandwidth row. The model bench's own tests hold the fit on stand-ins
       of known poles and clip, and refuse one that never clips
   * - DR8
     - a 10 MOhm bias source impedance moves every current by 6 to 8% with
       the supply
     - medium
     - 100 MOhm and 0.5 pF in the fixture
     - rows supply_current and copy_tail. The supply bench prints the IBIAS
       current, 1.007 uA at tt
   * - DR9
     - the front end's own offset (sigma 2.0 mV at tt) and a comparator
       against VREF push the ALC's residual past 1 LSB
     - high
     - the comparator decides on OUT against IN behind a two-stage PMOS
       preamplifier, each trial adds half an LSB, and the search runs in
       the 100 kOhm range
     - rows alc_function_tt and alc_function, met at every corner: residual
       0.44 LSB at tt, 0.47 at ss_hot, 0.42 at ss_cold, 0.33 at ff_cold and
       0.34 at ff_hot (`signoff sim signoff/pelora.toml alc --corner C`).
       Row alc_cmp_offset met at 0.41 mV sigma over 40 samples at tt
       (`signoff sim signoff/pelora.toml alc_cmp --corner tt`).
       alc_residual_mc (40 samples) not run yet
   * - DR10
     - the DAC's own noise at full scale, 2.1 nA against 1.6 nA
     - high
     - units 0.5 um by 40 um (gm/ID near 7 /V) with self-cascodes, the
       gate line filtered by the units' own gate capacitance
     - row alc_noise open after three recorded attempts: 1.93 nA at ss_hot
       to 1.98 nA at ff_hot (`signoff sim signoff/pelora.toml alc_noise`
       at each corner). The DAC alone gives 1.61 nA at tt
   * - DR11
     - a 2.2 um2 unit gives 2.1 % sigma and 0.71 LSB of DNL at 3 sigma
     - medium
     - 20 um2 of gate a unit (0.5 um by 40 um)
     - rows alc_dnl and alc_inl at every corner on the nominal devices:
       DNL at most 0.061 LSB and INL at most 0.121 LSB, both at ff_hot,
       where gate leakage bends the code (`signoff sim
       signoff/pelora.toml alc_dac --corner C`). The 40-sample sigma is not
       run yet
   * - DR12
     - a falling-edge strobe at 2 MHz rejects the MSB at 4.05 uA
     - medium
     - the DAC is set on the rising edge of CLK and the comparator strobed
       at the end of the period, at 1 MHz
     - rows alc_function_tt and alc_function, with 4.05 uA among the
       ambient currents: code 63 or 64 at every corner
   * - DR13
     - seven trials cannot end in 8 periods, and a short START can be lost
     - medium
     - START sets a capture flop that its synchronised copy clears, and the
       row allows 11 periods
     - row alc_search_time, 10.95 us at every corner; row sar_bench, whose
       self-checking testbench sweeps one-period START pulses from a
       1.01 MHz domain in phase, 0 failures (`bash scripts/sar.sh bench`)
   * - DR14
     - the second range's reference, its own bent network, hides the
       switch: 2 um switches take the network from 30.1 to 38.1 kOhm over
       0 to 16 uA at ss_cold while zt_error_low reads 0.16 %
     - high
     - S_a and S_b 16 um by 0.13 um, Rf2 made smaller by their
       resistance, the reference taken at zero current, and an own row on
       the incremental transimpedance at 16 uA against that at 0 uA
     - rows zt_error_low (at most 0.39 % at ff_hot) and lin_low (at most
       0.099 % at ss_hot) at every corner, and both on every one of 40
       samples at ss_cold (0.174 % and 0.096 %). The planted fault
       gain_switch_narrow (2 um switches) gives 7.9 % and 36.6 % at
       ss_cold and is caught by lin_low
   * - DR15
     - GAIN through two synchroniser flops moves the switch 8 to 12 us late
       at CLK 0.25 MHz, and never with CLK stopped or RST_N low
     - medium
     - gain_sw = GAIN and not busy, combinational, with busy from a flop
       and cleared by ALC low or RST_N
     - row gain_switch at every corner: OUT within 0.003 % of its settled
       value 1 us after each GAIN edge, and on it to the printed precision at
       5 us, with CLK
       at 0.25 MHz, stopped, and stopped with RST_N low. Own test cases
       gain_switch_rc, gain_switch_slow_fall, gain_switch_dead and
       gain_switch_swapped
   * - DR16
     - Cf2 has a window between the phase margin at ff_hot and the
       bandwidth at ss_hot, and the default range's time constant (2.1 pF)
       sits at its edge
     - medium
     - Cf2 of about 1.05 pF (cap_cmim 26.2 um by 26.2 um), Cc left alone
     - rows phase_margin_low (56.6 deg at ff_hot) and bandwidth_low
       (3.78 MHz at ss_cold) at every corner
   * - DR17
     - the low range's noise margin is thinner than planned, about 2.3 nA
       at ff_hot against 2.5 nA
     - low
     - Cf2 toward the low end of its window, the row held with the ALC
       idle, and the ALC's added noise left to its own row
     - row noise_low at every corner: 1.82 nA at tt and 2.29 nA at ff_hot
   * - DR18
     - PD release with a code held: OUT settles after 29 to 32 us
     - high
     - IL stays on through power-down, and with ALC high the DAC keeps
       running
     - rows alc_startup (3.07 us at ff_hot), alc_wake, alc_ready_powerup
       and alc_ready_release
   * - R2.1
     - no row holds the mirrors' accuracy at 1.0 V, and a mirror 40% low
       can pass bandwidth, zt_error and yield
     - high
     - own rows on the copy error at ss_cold and ss_hot (sigma) and at every
       corner (mean), with acm_out's drain at both the zero-light and the
       full-scale output
     - rows copy_*_low_supply, at most 2.18% sigma, and copy_*_mean, at
       most 0.64% at ff_hot. The planted fault acm_tail_inputs_swapped is
       caught by copy_tail_mean
   * - R2.2
     - a front end that never wakes, or a PD pin that does nothing, passes
       the start-up row with settle_us = 0
     - high
     - the startup bench prints 1 ms unless OUT is within 50 mV of VSS
       before release and ends within 10 mV of 0.3 V + 2 uA x Rf and at
       least 0.1 V above the reference
     - row startup. Own test cases startup_stuck, startup_nopd,
       startup_open and startup_dead
   * - R2.3
     - the model's clip level taken at 8 uA is no clip at ff_hot
     - medium
     - the model bench sweeps from -8 to 20 uA and fails if OUT never stops
       rising or falling
     - row model_bandwidth (the bench prints nothing on such a sweep). Own
       test cases bench_unclipped and clip_never of the model bench's tests
   * - R2.4
     - Rf taken from a second tia_fb instance carries another mismatch draw
     - medium
     - Rf is taken from the resistor in the loop, as the change of
       V(OUT) - V(IN) over the change of its current
     - rows zt_error and yield_ss_cold. Own test cases dc_gain, dc_first,
       dc_last and dc_follower
   * - CR1
     - the locked corners never cross the processes, the supply and the
       temperature, or the passives against the transistors, so a block
       that fails at sf or fs at 1.0 V, at ff and 105 C at 1.0 V, or with
       its passives skewed against the transistors would pass CI
     - medium
     - the crossings run holds every row of dc, ac, loop, noise, acm_loop
       and startup at seven crossings, outside CI
     - `make crossings` on the extracted core and bias block, every row met
       at every crossing: phase_margin 53.8 deg at ff_hot_1v0, bandwidth
       2.50 MHz at ff_wcs_hot_1v32, zt_error 0.31% at ff_hot_1v0 and
       sf_hot_1v0, noise 1.02 nA at ff_hot_1v0, tail_loop 61.3 and
       out_loop 63.1 deg at ss_bcs_cold_1v0, startup at most 1.63 us, and
       bias_sinks at most 0.60% at ff_wcs_hot_1v32. The startup bench's
       powered-down operating point converged only by ngspice's transient
       fallback in that run, which came before D2
   * - CR2
     - acm_amp's NMOS pair sits near its VDSAT (DR1), and a skewed process
       at 1.0 V can push it further into the linear region, where the
       copy error grows
     - medium
     - none to the circuit. The crossing with the least pair margin is
       found from the nominal copy runs and carries a 40-sample copy run
     - `make crossings`: the pair runs 77 mV into the linear region at
       fs_hot_1v0 in both mirrors (VDS 69 mV against VDSAT 146 mV), 47 mV
       at ff_hot_1v0 and 24 mV at fs_cold_1v0. The copy error sigma over
       40 samples at fs_hot_1v0 is 2.25% (tail) and 1.70% (second stage)
   * - LY1
     - extraction adds capacitance at INN, at the first-stage output and at
       OUT, and the phase margin at ff_hot had 5.5 degrees in hand on the
       schematic with estimated wire loads
     - medium
     - the input pair, its loads and the second stage sit in one compact
       group with Cc beside it. INN is reached only by the pair's gate
       track, and Cc's and Cf's bottom plates hang on OUT
     - `signoff run signoff/tia_core.toml`: core_phase_margin 54.3 deg at
       ff_hot on the extracted core alone (54.8 deg on the schematic).
       `signoff run signoff/pelora.toml`: phase_margin 54.3 deg at ff_hot
       with the extracted core and bias block. Extracted wiring of the
       redrawn core: 32 fF at INN, 58 fF at the first-stage output and
       103 fF at OUT
   * - LY2
     - an N+ area drawn more than 20 um from a substrate tie (LU.b), or a
       wide line at the narrow spacing, that the kit's deck lets pass
     - medium
     - every NMOS row has a substrate tie strip beside it. An own
       measurement of LU.b and of the wide-line spacing runs on the drawn
       core
     - `make rules` in `make check`: no violation of LU.b, M1.e to M5.f or
       TM2.bR on tia_core. The planted fault core_rail_without_ties (the
       NMOS row's rail drawn without ties) is caught by it

   * - B1
     - tia_bias alone at ff_hot, IT and IO held at VDD - 0.12 V and IA at
       VDD - 0.5 V: the reference's bottom device sits at VDS = 105 mV in
       weak inversion, against 162 mV in the sinks, and every sink runs
       high
     - high
     - bottom devices 2 um / 16 um in strong inversion (VGS near 0.37 V at
       ff_hot), every bottom VDS 257 mV or more and at least 70 mV above
       VDSAT; power-down switches on IBIAS and b 0.3 um wide, which halves
       their off current at ff_hot (2.35 nA to 1.13 nA)
     - row bias_sinks of `signoff run signoff/tia_bias.toml`: 0.49 % at
       ff_hot on the extracted block, against 7.97 % on the old schematic
       (`signoff sim signoff/tia_bias.toml bias --schematic`). With the
       accurate sinks the front end's phase margin at ff_hot reads
       54.3 deg, where the old block's 8 % of extra current gave 55.3 deg
   * - L1
     - acm_out drawn: the RB bus, its single Via2 cut and the 25 um Y
       column sit inside the sensed R2 of 800 Ohm, because acm_amp's INM
       taps Y below them
     - high
     - INM senses the middle of the RB bus on its own Metal4 wire, which
       carries no current, and the mirrored current leaves the bus through
       2 x 2 Via2 on a 1.2 um Metal3 path. acm_tail and R1's tap likewise
     - row copy_out_drawn of `signoff run signoff/acm_out.toml` (wire
       resistance extracted): +0.23 % at tt and -0.09 % to +0.78 % over
       the corners, against -1.50 % at tt and -1.67 % at ss_cold on the
       old layout in the same run. The wiring inside the sensed R2, solved
       from the extracted netlist, fell from 16.1 Ohm to 0.52 Ohm. signoff
       extracts at typical resistance only, so the review's -2.64 % at the
       high extraction corner is not simulated by any run
   * - L2
     - one Via2, Via3 and Via4 cut and a 0.3 um wire carry M6's 150 to
       250 uA to OUT, and one Via2 cut acm_out's Y bus, so one bad cut
       opens the output
     - medium
     - M6's drains reach OUT on a 1.2 um Metal2 bus with 3 x 3 cuts on
       each of Via2, Via3 and Via4 and 1.5 um Metal5. acm_out's D has 3 x 3
       cuts and 2 um Metal3, its Y path 2 x 2 Via2 and a 1 x 4 column on
       each source strip, and acm_tail's D reaches the tail bus (1 um) by
       2 x 2 Via2 and Via3 on 1 um Metal4
     - drc and lvs of `signoff run signoff/tia_core.toml`, cut counts read
       from the GDS. acm_tail's drain strap keeps three cuts on each of its
       three strips (20 uA)
   * - L3
     - the second stage's current returns on the NMOS row's 0.6 um tie
       strip, about 90 um and 17 to 20 Ohm to the VSS pin, which is also
       the only substrate contact of the first stage and the nearest to the
       pair; the pair's n-well has no p+ ring and M6 sits 5.8 um from it
     - medium
     - M6 returns on its own 5 um x 29.4 um Metal2 strap to the pin (about
       0.55 Ohm, under 0.15 mV), the tie strips carry no current, a p+
       guard ring on a quiet VSS line surrounds the pair's n-well, and M6
       sits 37 um from the pair
     - `make rules`: LU.b met on every N+ area. core_phase_margin 54.3 deg
       at ff_hot, unchanged against the old layout with the same bias
   * - L4
     - FB is a pin at one side of the core and INN a Metal3 square 194 um
       away, so the top-level wire that joins them runs past the second
       stage on the highest-impedance node, unextracted, and 7 of 11 pins
       lie inside the cell
     - medium
     - tia_fb and the pair at the core's left edge with INN and FB 2.8 um
       apart on that edge; every pin on the cell's edge; IN's wire load in
       pelora_tia is 1 fF for a 3.2 um Metal3 jumper with its vias (was
       25 fF)
     - `signoff run signoff/tia_core.toml` and `signoff/pelora.toml`:
       extracted INN 31.7 fF and FB 12.3 fF (29.9 fF and 8.5 fF before),
       phase_margin 54.3 deg at ff_hot
   * - L5
     - the GDS carries no fill blockage, so chip-level fill would land on
       the Rf row, the resistor arrays, Cc, Cf, the pair and the INN and FB
       wiring, unseen by extraction
     - medium
     - the kit's fill blocker (160/0) over those areas in every drawn cell,
       which the kit's filler honours for every metal; active and poly
       blockage in the gaps of the mirrors' and the bias block's resistor
       rows. The per-layer blockage (x/23) was tried and dropped, because
       the extraction reads it as a shield
     - extracted capacitance of INN, FB, OUT and INP the same to 0.01 fF
       with and without the blockage (`signoff extract
       signoff/tia_core.toml tia_core`); drc and lvs of all three drawn
       blocks
   * - L6
     - M3 and M4 are single fingers with different neighbours (about
       2.1 mV of offset sigma), and the pair's outer halves face their
       dummies across 1.52 um where every other gap is 1.0 um
     - low
     - a dummy at each side of M3 and M4 with equal 1.0 um gaps, and the
       pair's dummies moved to the same 1.0 um gap
     - output offset over 40 samples at tt (yield bench,
       `signoff sim signoff/pelora.toml yield --corner tt` at commit
       35e8db0, ALC attached and idle): sigma 2.07 mV, from -5.31 mV to
       +4.41 mV. The simulated mismatch draws
       each device alone and sees no neighbours, so this figure is set by
       the area of M3 and M4 and shows no change from the dummies

The rows M1 to M5 come from a review of the model and the datasheet
against a CI run. Their figures after the repair are from the model
bench (`model` in signoff/pelora.toml) at each corner in CI's run of
`signoff run signoff/pelora.toml` at commit 35e8db0, on the extracted core
and bias block, unless the row names another run, and the figures before
it are those of the review.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, figure
   * - M1
     - the model's white input noise holds the transistors' integral over
       1 kHz to 2 MHz, but their input density rises above the band
       (0.78 pA at 2 MHz, 3.5 pA at 10 MHz), so any transient-noise use of
       the model is low: 114 uV rms at OUT from 1 kHz to 500 MHz at tt,
       against 211 uV on the transistors
     - medium
     - an input noise voltage en at the held IN, which the photodiode's
       capacitance turns into a current as in the transistors, fitted to
       the rise of the input density from 1 to 2 MHz, with in_psd lowered
       so that the 1 kHz to 2 MHz integral still holds. The encoder
       record adds en to its seeded noise
     - row model_wide_noise, output noise from 1 kHz to 100 MHz: 199.4 uV
       on the transistors and 198.3 uV on the model at tt, and at most
       2.78 % apart (ff_hot) over the corners. en is 18.0 to 31.7 nV per
       root Hz
   * - M2
     - the poles are fitted to the magnitude alone, so the model's group
       delay is 4 to 6.5 ns short and its step delay 6.8 % to 9.1 % early
       at every corner (tt 7.97 %, 72.1 against 78.4 ns)
     - medium
     - a first-order all-pass on one more node, with tau set to the
       transistors' low-frequency group delay less the poles' 1 / (w0 q)
     - row model_delay, at most 2.60 % over the corners (tt, 76.3 against
       78.4 ns), with tau from 3.50 ns (ff_cold) to 6.36 ns (ss_hot).
       model_bandwidth is unchanged, 1.21 % at worst (ss_hot)
   * - M3
     - the model draws 132 uA at VDD = 0 and 243 uA at 0.1 V, against
       0.8 nA and 1.2 uA on the transistors, its OUT reaches 0.49 V 11 ns
       after PD falls where the transistors take 0.64 us, and it holds IN
       at VREF under PD where the transistors' IN falls to -0.2 V
     - medium
     - the supply current scaled by a logistic rise with VDD, the enable
       by the lowest working supply, a wake-up state that switches the
       front end on as it crosses half-way, and IN released to OUT through
       zt while off
     - rows model_wake (PD release to within 4 mV at 2 uA, at most 14.6 %
       apart, ff_hot) and model_low_supply (at 0.5 V, within 0.0001 uA at
       every corner, one of the two points of the fit). At tt and 0.1 V
       the model draws 1.2 pA and the transistors 0.87 uA, and under PD
       at 2 uA the model's IN sits at -0.199 V and the transistors' at
       -0.183 V (the bench's PD-release deck at tt, run again in ngspice
       with V(IN) printed before the release)
   * - M4
     - IN and OUT are ideal sources in the model, so the photodiode's and
       the load's capacitance, the supply ripple and the output impedance
       do not reach it (1 to 8 pF of photodiode move the transistors from
       3.02 to 2.46 MHz at tt, the model stays at 3.16 MHz)
     - low
     - the model's header and section 9 of the datasheet say that the
       model holds for the 2 pF photodiode and 5 pF load alone. The
       operating figures of section 4 of the datasheet give the
       transistors' bandwidth and peaking against both
     - none by a row; the statement stands in the model's source
   * - M5
     - the DC record ran on the model, which is zt times the photocurrent
       below its knee, so its 0.0001 % chord error and its "no clip below
       6 uA" held by construction
     - medium
     - the DC record runs on the transistors at all five corners, with the
       chord taken against Rf's own value, and the model's chord is
       labelled as the model's
     - `make records` at commit 88a8332: largest chord error -0.315 % (ff_hot) against Rf's
       own value, no clip below 6 uA at any corner, and the model 3.75 mV
       above the transistors at 6 uA and ss_hot

The datasheet's own repairs from the same review are listed in the table
below, with the runs that made their figures.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, figure
   * - D1
     - the datasheet gave none of the operating figures that a user of a
       transimpedance amplifier expects beyond the specification's rows
     - medium
     - `make operating` runs the front end with the core and bias block
       extracted at the five corners and writes a generated record, and
       section 4.1 of the datasheet gives its main figures
     - `make operating`: bandwidth 2.11 MHz at worst over 1 to 6 pF of
       photodiode and 1 to 20 pF of load (ss_hot, 6 pF and 1 pF), supply
       rejection 30.9 dB at 1 MHz and 12.6 dB at worst, output impedance
       up to 553 Ohm at 10 MHz, linear range 660 mV at 1.0 V, drift
       +160 ppm/K, and IBIAS from 0.8 to 1.5 uA. The offset sigma and a
       sentence on the photodiode's shot noise stand in section 4
   * - D2
     - the start-up figure at ss_cold came from an operating point that
       converged only through ngspice's transient fallback
     - low
     - itl1 raised to 2000 in the start-up bench, after no .nodeset
       helped (design failures, item 34)
     - row startup: `signoff sim signoff/pelora.toml startup --corner
       ss_cold` finds the point directly and settles in 1.69 us (1.70 us
       through the fallback)

2. Checks run once
------------------

Two properties of the simulation setup were checked once, outside CI, and
are not repeated by any bench.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Check
     - Run
     - Result
   * - rppd resistors make noise in .noise
     - the noise bench at tt with the per-device spectra of the sixteen Rf
       units summed at 100 kHz, through `signoff sim`
     - 0.4078 pA/sqrt(Hz) input-referred, equal to sqrt(4kT/Rf) for
       99.5 kOhm
   * - junction areas are computed from w and ng when as and ad are unset
     - an operating point of the front end at tt with the kit's models in
       plain ngspice, printing the input-pair device's junction capacitances
     - cjd = 52.7 fF and cjs = 62.7 fF for w = 300 um, ng = 30
