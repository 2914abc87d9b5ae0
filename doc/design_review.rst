================================================================================
design_review.rst  Findings of the plan reviews and their coverage
================================================================================

1. Findings
-----------

The plan was reviewed twice before and during the first design work. The
table lists each finding with its failing case, its severity, the fix, the
run that covers it and the figure that run gave. Every figure is from
`signoff run signoff/pelora.toml` unless another run is named. The rows of
the transimpedance path (zt_error, bandwidth, phase_margin, noise) are
taken with the drawn core extracted, the mirror and supply rows on the
schematic.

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
     - rows copy_tail and copy_out, sigma 2.07% and 1.97%. The copy bench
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
       startup, at most 1.35 us
   * - DR4
     - a long-channel input pair puts 2.2 pF at INN and costs the phase
       margin at ff_hot
     - high
     - input pair L = 0.3 um, W/L = 1000 in weak inversion, its gate
       counted in Cin
     - rows phase_margin (55.3 degrees at ff_hot) and bandwidth (2.52 MHz
       at ss_hot). The copy bench prints the tail node, 0.70 V at ss_cold
   * - DR5
     - ff_hot is the phase-margin corner, because gm1 falls with
       temperature while Rf and Cf are low
     - medium
     - Cf = 0.70 pF, sized for ff_hot
     - row phase_margin, lowest at ff_hot (55.3 degrees on the extracted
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
     - row model_bandwidth, at most 1.26 % at ss_hot. The planted fault
       cf_twice_its_units moves the model's f0 and is caught by the
       bandwidth row. The model bench's own tests hold the fit on stand-ins
       of known poles and clip, and refuse one that never clips
   * - DR8
     - a 10 MOhm bias source impedance moves every current by 6 to 8% with
       the supply
     - medium
     - 100 MOhm and 0.5 pF in the fixture
     - rows supply_current and copy_tail. The supply bench prints the IBIAS
       current, 1.009 uA at tt
   * - R2.1
     - no row holds the mirrors' accuracy at 1.0 V, and a mirror 40% low
       can pass bandwidth, zt_error and yield
     - high
     - own rows on the copy error at ss_cold and ss_hot (sigma) and at every
       corner (mean), with acm_out's drain at both the zero-light and the
       full-scale output
     - rows copy_*_low_supply, at most 2.08% sigma, and copy_*_mean, at
       most 0.98% at ff_hot. The planted fault acm_tail_inputs_swapped is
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
     - not built yet. The model bench must sweep to about 20 uA and fail if
       OUT never stops rising
     - pending (model)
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
     - `make crossings` on the extracted core, every row met at every
       crossing: phase_margin 54.7 deg at ff_hot_1v0, bandwidth 2.51 MHz
       at ff_wcs_hot_1v32, zt_error 0.31% at sf_hot_1v0, noise 1.02 nA at
       ff_hot_1v0, tail_loop 61.3 and out_loop 63.1 deg and startup 1.28 us
       at ss_bcs_cold_1v0, where the powered-down operating point converged
       only by ngspice's transient fallback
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
       40 samples at fs_hot_1v0 is 2.11% (tail) and 2.01% (second stage)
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
       `signoff run signoff/pelora.toml`: phase_margin 55.3 deg at ff_hot
       with the extracted core. Extracted wiring: 30 fF at INN, 53 fF at
       the first-stage output and 90 fF at OUT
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
