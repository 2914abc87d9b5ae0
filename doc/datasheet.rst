================================================================================
datasheet.rst  Pelora photodiode transimpedance front end
================================================================================

1. Description
--------------

Pelora is the photodiode front end of an optical encoder receiver in IHP
SG13G2. It converts 0 to 4 uA of photocurrent into an output voltage from
0.3 V upward with 100 kOhm of transimpedance and more than 2 MHz of
bandwidth, from a 1.2 V rail that may sag to 1.0 V. It is built with
sg13_lv MOS devices, rppd resistors and cap_cmim capacitors.

A two-stage Miller OTA with a PMOS input pair holds the photodiode at the
0.3 V reference, and the photocurrent returns through a 100 kOhm rppd
feedback resistor Rf shunted by a 0.7 pF cap_cmim Cf. The tail source of the
input pair (20 uA) and the second-stage source (150 uA) are active current
mirrors. Each senses its current on two ratioed rppd arrays, and a small
symmetrical OTA drives the gate of a PMOS pass device until both resistor
drops are equal, so the copy holds with the pass device in its linear
region at the bottom of the rail. A 1 uA bias current sets every current
in the block through tia_bias, and a power-down pin turns the block off
but for that reference and the sink IL of the ambient-light DAC. The
reference and the four sinks of tia_bias have bottom devices of 2 um by
16 um in strong inversion under cascodes.

.. code-block:: text

                           VDD
      +---------------------+--------------------+
      |                     |                    |
  tia_bias            acm_tail 1:20        acm_out 1:150
  IBIAS, PD           20 uA |              150 uA |
  IT IO IA IL, PDB          v                     v
                      PMOS pair --------> Miller stage ---+---> OUT
  VREF 0.3 V -------> INP    INN                          |
                              ^                           |
                              +---- FB --- Rf || Cf ------+
                              |
                        IN, photodiode

The core (tia_core, both stages with both mirrors and the feedback network)
and the bias block tia_bias are drawn, and every testbench that places the
front end simulates both as extracted netlists. An ambient-light
cancellation (section 12) and a second range of 25 kOhm for 0 to 16 uA
(section 13) are modes of the same front end, and both are off by default.

2. Ports
--------

The front end is the subcircuit pelora_tia in spice/pelora_tia.spice. Its
ports are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Type
     - Function
   * - VDD
     - supply
     - 1.0 V to 1.32 V
   * - VSS
     - supply
     - ground
   * - IBIAS
     - input
     - bias current of 1 uA sunk into the block, at 0.46 V to 0.55 V
   * - VREF
     - input
     - photodiode reference, 0.3 V; drives only the gate of the input pair
   * - IN
     - input
     - photodiode cathode, held at VREF; photocurrent drawn out of IN raises
       OUT
   * - OUT
     - output
     - VREF plus the photocurrent times the transimpedance; low under
       power-down
   * - PD
     - input
     - power-down, active high, CMOS levels of VDD

The pins of the ambient-light cancellation are listed in section 12.1, and
GAIN in section 13.1.

The IBIAS voltage is that of the extracted tia_bias in the bias testbench
of `signoff run signoff/tia_bias.toml` (0.457 V at ff_hot, 0.549 V at
ss_cold). The model bench of section 4 gives the same range with the whole
front end.

3. Operating conditions
-----------------------

Every figure of this datasheet holds under the conditions below, which are
also those of the testbenches in bench/.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.0
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - -40
     - 27
     - 105
     - C
   * - Photocurrent, linear range
     - 0
     -
     - 4
     - uA
   * - Bias current into IBIAS (source of 100 MOhm and 0.5 pF)
     -
     - 1
     -
     - uA
   * - Reference VREF (source of 1 kOhm)
     -
     - 0.3
     -
     - V
   * - Photodiode capacitance at IN (1 GOhm shunt)
     -
     - 2
     -
     - pF
   * - Load at OUT
     -
     - 5
     -
     - pF

4. Electrical characteristics
-----------------------------

The figures of sections 4, 5, 6 and 9 come from one whole run of
`signoff run signoff/pelora.toml` at commit 76f4ac7, called the front-end
run below. In that run the ambient-light cancellation is attached and idle
(ALC low, code 0) and the second range's cell attached and off (GAIN low)
wherever a bench places the front end, and the run ended in SIGNOFF OPEN
with the rows alc_noise and alc_wake open. Section 12.3 gives the ALC's own
rows from the same run.
Typical is the tt corner, and minimum and maximum are taken over the five
corners of the table below. Every testbench that places the front end
simulates tia_core and tia_bias as their extracted netlists (wiring
capacitance only), which the view column gives as "extracted". The mirror
testbenches of section 6 place the mirror cells alone as schematics.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 48

   * - Corner
     - Process
     - VDD
     - Temperature
     - rppd, cap_cmim
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.0 V
     - -40 C
     - worst case (high)
   * - ss_hot
     - ss
     - 1.0 V
     - 105 C
     - worst case (high)
   * - ff_cold
     - ff
     - 1.32 V
     - -40 C
     - best case (low)
   * - ff_hot
     - ff
     - 1.32 V
     - 105 C
     - best case (low)

The electrical characteristics of the front-end run are listed in the table
below. The bench column names the testbench of signoff/pelora.toml that
printed the figure. Limits of the specification are given where it sets
one.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 8 13 11 11

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Bench
     - View
   * - Transimpedance, chord over 0 to 4 uA
     - 88.85
     - 99.53
     - 111.03
     - kOhm
     -
     - model
     - extracted
   * - Transimpedance error against Rf's own value, 0 to 4 uA
     - 0.14
     - 0.20
     - 0.31
     - %
     - at most 0.5
     - dc
     - extracted
   * - Output offset at 0 uA, OUT - VREF
     - -0.88
     - -0.49
     - -0.29
     - mV
     -
     - model
     - extracted
   * - Output offset at 0 uA, sigma of 40 mismatch samples at tt
       (untrimmed)
     -
     - 2.07
     -
     - mV
     -
     - yield
     - extracted
   * - -3 dB bandwidth at 0 uA
     - 2.51
     - 3.15
     - 4.00
     - MHz
     - at least 2
     - ac
     - extracted
   * - -3 dB bandwidth at 4 uA
     - 2.57
     - 3.16
     - 4.01
     - MHz
     - at least 2
     - ac
     - extracted
   * - Peaking of the response
     - 0
     - 0
     - 0.47
     - dB
     -
     - ac
     - extracted
   * - Phase margin of the transimpedance loop
     - 54.1
     - 61.6
     - 67.8
     - deg
     - at least 50
     - loop
     - extracted
   * - Input noise current, 1 kHz to 2 MHz
     - 0.67
     - 0.83
     - 1.02
     - nA rms
     - at most 1.5
     - noise
     - extracted
   * - Settled step of a 0 to 4 uA square wave at 250 kHz, error against Rf
     - 0.12
     - 0.17
     - 0.27
     - %
     - at most 1
     - encoder
     - extracted
   * - Delay of a 0 to 4 uA step to half its swing
     - 62.2
     - 78.5
     - 98.6
     - ns
     -
     - model
     - extracted
   * - Highest output, below VDD
     - 5.9
     - 7.7
     - 12.3
     - mV
     -
     - model
     - extracted
   * - Lowest output
     - 2.8
     - 3.7
     - 6.1
     - mV
     -
     - model
     - extracted
   * - Supply current at 0 uA, idle ALC included
     - 253.1
     - 269.0
     - 279.9
     - uA
     -
     - model
     - extracted
   * - Supply current at typical, 1.2 V, 27 C, bias source and idle ALC
       included
     -
     - 270.0
     -
     - uA
     - at most 400
     - supply
     - extracted
   * - -3 dB bandwidth at 0.9 V, tt, 27 C (stretch)
     - 3.15
     -
     -
     - MHz
     - at least 2
     - ac
     - extracted
   * - Mismatch yield at ss_cold, zt_error and bandwidth, 40 samples
     -
     - 40 of 40
     -
     -
     - 39 of 40
     - yield
     - extracted

Where a bench prints a figure at 0 and at 4 uA, each corner counts with the
worse of the two. The figures of the model bench are those of its
transistor runs, which the model is fitted to. The offset sigma comes from a
separate run of the yield testbench with 40 fixed-seed mismatch samples at
tt (`signoff sim signoff/pelora.toml yield --corner tt` at commit 35e8db0,
with the ALC attached and idle), whose samples range from -5.31 mV to
+4.41 mV. The block has no trim.

The output clips softly at both ends. In the DC sweep of the model bench,
OUT rises with the photocurrent until it is within the highest-output
figure of VDD, which it reaches near 6.2 uA at ss_hot and 9.0 uA at tt.
Past that point IN is no longer held at VREF.

4.1 Operating figures
~~~~~~~~~~~~~~~~~~~~~

The figures of this subsection come from one run of `make operating` at
commit 35e8db0, which places the front end with tia_core and tia_bias
extracted and the ALC idle at the five corners above. Every figure of that
run is kept in the generated record Operating figures of the front end.
Unless a row says otherwise, the front end ran at 0 uA with the sources and
loads of section 3. The run holds no noise or transient analysis.

The bandwidth against the photodiode capacitance and the load at OUT is
listed in the table below. The highest peaking comes from ff_hot wherever
the response peaks.

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 14 18 24

   * - Photodiode (pF)
     - Load (pF)
     - Lowest bandwidth (MHz)
     - At corner
     - Bandwidth at tt (MHz)
     - Highest peaking (dB)
   * - 1
     - 1
     - 2.34
     - ss_cold
     - 2.95
     - 0.00
   * - 1
     - 5
     - 2.36
     - ss_cold
     - 3.02
     - 0.00
   * - 1
     - 20
     - 2.47
     - ss_cold
     - 3.34
     - 0.00
   * - 2
     - 1
     - 2.45
     - ss_hot
     - 3.07
     - 0.38
   * - 2
     - 5
     - 2.51
     - ss_hot
     - 3.14
     - 0.46
   * - 2
     - 20
     - 2.74
     - ss_cold
     - 3.47
     - 0.88
   * - 4
     - 1
     - 2.31
     - ss_hot
     - 2.89
     - 1.72
   * - 4
     - 5
     - 2.35
     - ss_hot
     - 2.94
     - 1.89
   * - 4
     - 20
     - 2.49
     - ss_hot
     - 3.12
     - 2.65
   * - 6
     - 1
     - 2.11
     - ss_hot
     - 2.64
     - 2.82
   * - 6
     - 5
     - 2.14
     - ss_hot
     - 2.67
     - 3.02
   * - 6
     - 20
     - 2.22
     - ss_hot
     - 2.78
     - 3.90

The other operating figures of the same run are listed in the table below.
The supply rejection is -20 log10 of the magnitude of V(OUT)/V(VDD), with
the bias source hanging from VDD, and the output impedance includes the
5 pF load. The
linear output range is OUT - VREF where the chord error against the
small-signal line first reaches 0.5 %, and at every run it lies below the
clip, which is the highest OUT - VREF.

.. list-table::
   :header-rows: 1
   :widths: 36 10 10 10 8 26

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Conditions
   * - Supply rejection at 1 kHz
     - 98.4
     - 106.7
     - 112.9
     - dB
     -
   * - Supply rejection at 100 kHz
     - 67.8
     - 71.7
     - 73.2
     - dB
     -
   * - Supply rejection at 1 MHz
     - 30.9
     - 34.9
     - 36.9
     - dB
     -
   * - Lowest supply rejection, 1 kHz to 100 MHz
     - 12.6
     - 14.7
     - 17.1
     - dB
     - 6.3 MHz to 10.5 MHz
   * - Output impedance at 1 kHz
     - 9.5
     - 14.4
     - 23.8
     - Ohm
     - 5 pF load included
   * - Output impedance at 1 MHz
     - 34.3
     - 59.7
     - 106.9
     - Ohm
     - 5 pF load included
   * - Output impedance at 10 MHz
     - 356.1
     - 445.2
     - 553.4
     - Ohm
     - 5 pF load included
   * - Linear output range at 1.0 V, OUT - VREF
     - 660.2
     - 681.2
     - 691.6
     - mV
     - tt at 27 C, ss_cold, ss_hot
   * - Linear output range at 1.2 V, OUT - VREF
     -
     - 887.2
     -
     - mV
     - tt at 27 C
   * - Linear output range at 1.32 V, OUT - VREF
     - 979.1
     - 1008.3
     - 1011.1
     - mV
     - tt at 27 C, ff_cold, ff_hot
   * - Clip, highest OUT - VREF
     - 693.3
     - 892.3
     - 1011.6
     - mV
     - each corner at its own VDD
   * - Transimpedance drift, chord over 0 to 4 uA, -40 C to 105 C
     -
     - 160
     -
     - ppm/K
     - tt at 1.2 V
   * - Bias current with 2 MHz and 50 deg or more at every corner
     - 0.8
     - 1
     - 1.5
     - uA
     - 1.5 uA is the end of the sweep

The transimpedance chord at tt and 1.2 V rises from 98.66 kOhm at -40 C
to 99.53 kOhm at 27 C and 100.97 kOhm at 105 C, or 130 ppm/K below 27 C
and 185 ppm/K above it. The bias current is bounded below by the phase
margin at ff_hot, 49.8 deg at 0.7 uA, while the lowest bandwidth of the
sweep is 2.18 MHz at ss_hot and 0.5 uA. The bias sweep ran from 0.5 uA to
1.5 uA in 0.1 uA steps with the loop gain taken by the Tian probe of the
loop testbench.

The photodiode's own shot noise is not included in the noise figures of
this datasheet.

5. Power-down and start-up
--------------------------

PD high opens the sinks IT, IO and IA of tia_bias, turns off both feedback
OTAs, pulls both pass gates to VDD and the second-stage gate to VSS, and
pulls OUT to VSS through an NMOS switch, so the next stage sees a defined
low. The bias reference and the sink IL stay on, because IL holds the gate
line of the ambient-light DAC (section 12.1), so IBIAS must keep flowing
through power-down. The front end has no self-biased loop, because every
current comes from IBIAS. After PD falls, each mirror loop finds its
operating point from a pass gate at VDD. The characteristics from the
front-end run are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 36 10 10 10 8 10 8 8

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Bench
     - View
   * - Supply current into VDD with PD high, ALC low
     - 1.01
     - 1.05
     - 4.02
     - uA
     -
     - model
     - extracted
   * - OUT with PD high
     -
     - 0.0008
     - 0.107
     - mV
     -
     - model
     - extracted
   * - Start-up, PD release to OUT within 4 mV of its final value at 2 uA
     - 0.72
     - 0.85
     - 1.02
     - us
     - at most 20
     - startup
     - extracted
   * - The same with code 126 held over 7.9 uA of ambient
     - 0.63
     - 0.74
     - 3.07
     - us
     - at most 20
     - startup
     - extracted

The power-down current counts IL, which flows from VDD through the DAC's
reference, and its largest value is leakage at ff_hot. The supply bench,
which also counts the bench's 1 uA bias source, gives 2.07 uA at
tt. With ALC high the DAC's units keep running through power-down, so the
supply current then includes their 8.07 uA (the DAC's full scale at tt,
section 12.3). The start-up bench checks that OUT is low before the release
and that the front end wakes with a transimpedance within 20 % of
100 kOhm, and both checks held at every corner. Its final value is OUT at
DC with PD low, in the same mode. With a code held, the powered-down
operating point at ss_cold is found only by ngspice's transient fallback,
which stops before the DAC's gate line has settled, so the bench holds PD
high for 35 us before the release.

A search needs the DAC's gate line at rest. The least wait between each
event and START is listed in the table below, from `signoff run
signoff/pelora.toml` (bench alc_ready, extracted core and bias block). The
wait ends when the gate line is within 0.2 mV of rest, 0.15 % of the DAC's
current, and the limit of each row is the wait given.

.. list-table::
   :header-rows: 1
   :widths: 40 16 16 28

   * - Event
     - Wait before START
     - Worst, at
     - Row
   * - end of a 1 us supply ramp
     - 40 us
     - 34.7 us, ff_hot
     - alc_ready_powerup
   * - PD release with ALC low through power-down
     - 40 us
     - 36.8 us, ff_hot
     - alc_ready_release
   * - PD release with ALC high through power-down
     - the start-up above
     - 8.75 us, ff_hot
     - alc_wake

With ALC low, PD pulls the DAC's gate line to VDD, and IL alone brings it
back after the release. With ALC high the line stays biased, the release
moves it by at most 1.12 mV (ss_cold), and it is within 0.2 mV of rest
8.75 us after the release at most, so a search may start once the front
end has started. The row alc_wake starts a search 2.2 us after the release
and holds its residual within 1 LSB at every corner but ss_hot, where the
same search ends one code low with or without a power-down before it
(section 12.3).

6. Active current mirrors
-------------------------

Both mirrors hold their copy with the pass device in its linear region at
1.0 V. The copy error follows sigmaI/I = sqrt((sigmaVos/Vdrop)^2 +
(sigmaR/R)^2) with a sense drop Vdrop of 120 mV. R2 is sensed by a Kelvin
tap at the middle of the RB bus, and the output current takes its own wide
path. The copy bench places each mirror alone with its drain held at its
in-circuit voltage, and reads the VDSAT of acm_amp's pair from a probe copy
of the device, so it also runs on an extracted netlist. The acm_loop bench
opens each mirror's loop with a Tian probe.

In the front-end run both benches place the mirror cells as schematics. The
drawn acm_out is also signed off alone by `signoff run
signoff/acm_out.toml`, which runs the copy bench on acm_out extracted with
wire resistance, at the five corners and without mismatch. That run ended
in SIGNOFF PASS. The figures of both runs are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 10 12 10

   * - Parameter
     - acm_tail (1:20)
     - acm_out (1:150)
     - Unit
     - Limit
     - Bench
   * - Copy error, sigma of 40 samples at tt
     - 2.19
     - 1.68
     - %
     - at most 3
     - copy
   * - Copy error, sigma of 40 samples at 1.0 V, worst of ss_cold and
       ss_hot
     - 2.18
     - 1.69
     - %
     - at most 3
     - copy
   * - Copy error, largest mean of 40 samples over the five corners
     - 0.64
     - 0.47
     - %
     - within 2
     - copy
   * - Pass device VSD at 1.0 V, least over ss_cold and ss_hot
     - 168
     - 115
     - mV
     -
     - acm_loop
   * - Pass gate above VSS at 1.0 V, least over ss_cold and ss_hot
     - 370
     - 325
     - mV
     -
     - acm_loop
   * - Phase margin of the mirror loop, least over the five corners
     - 61.0
     - 62.9
     - deg
     - at least 45
     - acm_loop
   * - Crossover of the mirror loop, range over the five corners
     - 5.4 to 10.4
     - 4.3 to 9.4
     - MHz
     -
     - acm_loop
   * - Copy error of the drawn cell, extracted with wire resistance, range
       over the five corners (acm_out run)
     -
     - -0.09 to +0.78
     - %
     - within 2
     - copy

The least VSD of acm_out is reached at full-scale output (4 uA), where OUT
stands highest. The second-stage mirror at zero-light output has a copy
error sigma of 1.69 % at 1.0 V, and its largest mean is 0.48 %. The largest
means of both mirrors are at ff_hot. The drawn acm_out copies 0.23 % high
at tt, and its largest error is at ff_hot. acm_tail is drawn for tia_core
and has no sign-off run of its own.

7. Layout
---------

tia_core, tia_bias and acm_out are drawn by the Magic Tcl scripts in
layout/ with the kit's device generators, and acm_tail, acm_out and tia_fb
are placed in tia_core. The input pair and tia_fb stand at the left edge
of the core, where INN and FB leave 2.8 um apart, and every pin of the core
lies on its edge. The pair is an ABBA row with end dummies in one n-well
tied to the tail, inside a p+ guard ring on a quiet VSS line. The second
stage (M6) stands 37 um right of the pair's n-well on its own 5 um Metal2
VSS strap, and every stage and mirror current path is wired 1 um wide or
more with via arrays of 2 x 2 or larger. M3 and M4 sit between two
dummies, and each feedback OTA has its pair and loads in common-centroid
rows with dummies. Each mirror's R1 and R2 units are interleaved in one row with
end dummies, and Rf is one row of sixteen units with end dummies. Cc, Cf
and the pass-gate capacitors sit over field with their bottom plates on OUT
or VDD, and a substrate tie strip runs beside every NMOS row. Metal fill is
blocked by the kit's fill blocker (160/0) over the pair, the INN and FB
wiring, Rf, Cf, Cc and the resistor rows.

.. image:: tia_core.png
   :width: 480

In tia_bias the bottom devices form one row of equal pitch with a dummy at
each end, and each cascode sits straight above the drain of its bottom
device. The switches that open IT, IO and IA in power-down stand between
the two rows, in the links from the bottom drains to the cascodes. RB lies
on its side above both rows in a ring of substrate ties, with a shorted
dummy at each end tied to the ring.

.. image:: tia_bias.png
   :width: 480

Each drawn cell is signed off on its own by `signoff run
signoff/tia_core.toml`, `signoff run signoff/tia_bias.toml` and `signoff run
signoff/acm_out.toml`. The three runs on this design ended in SIGNOFF PASS,
and their figures are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tia_core
     - tia_bias
     - acm_out
   * - Area (um2)
     - 47216
     - 6182.5
     - 11944
   * - Width by height (um)
     - 240.7 by 196.2
     - 150.1 by 41.2
     - 116.5 by 102.5
   * - DRC errors
     - 0
     - 0
     - 0
   * - LVS
     - 119 devices and 11 ports match
     - 19 devices and 9 ports match
     - 49 devices and 8 ports match
   * - Extracted wiring capacitance (fF)
     - 2168
     - 174.7
     - 806.4
   * - Extracted wiring resistors
     - not extracted
     - not extracted
     - 1529
   * - Row of the cell's own run
     - core_phase_margin
     - bias_sinks
     - copy_out_drawn
   * - Worst value
     - 54.3 deg, ff_hot
     - 1.60 %, ss_hot
     - +0.78 %, ff_hot
   * - Limit
     - at least 50 deg
     - at most 3 %
     - within 2 %

core_phase_margin closes the loop around the extracted core alone, fed by
bench bias currents, and ranges from 54.3 deg to 68.7 deg over the five
corners. bias_sinks is the largest error of any sink against the current
that enters IBIAS, with each sink held at the voltage of its load in the
front end, and ranges from 0.21 % (ss_cold) to 1.60 % (ss_hot, IL, whose
load is the DAC's reference diode 0.29 V above VSS). Of the core's wiring, INN
carries 31.7 fF, FB 12.3 fF and OUT 102.9 fF. A run of `make rules` on
this design, the own measurement of LU.b and of the wide-line spacing
rules, finds no violation in tia_core or tia_bias.

The present design follows four repairs. The bias reference was starved
at ff_hot, which made every sink, and with them every current of the front
end, 8 % high there. Its bottom devices became 2 um by 16 um in strong
inversion, which raised IBIAS to the range of section 2. The core was
redrawn around a quiet input, with the pair and tia_fb at its edge, the
guard ring, the second stage on its own strap and fill kept off the
high-impedance nodes. Both mirrors gained the Kelvin tap on R2 of section
6. tia_bias lost the pull-downs that turned its reference off in
power-down and gained the switches of IT, IO and IA, so that IL keeps the
DAC's gate line biased (section 5).

8. Typical curves
-----------------

The plots are generated by scripts/datasheet_plots.py from the model bench
of `make plots`, which runs `signoff sim signoff/pelora.toml model -j 2` at
the five corners, on commit 88a8332. The solid curves are the front end
with tia_core and tia_bias extracted, and the dashed curves are the
Verilog-A model in the same testbench. The footnote of each plot names the
model bench and both extracted blocks.

The transimpedance at 0 uA is shown at the five corners, the transistors
solid and the model dashed.

.. image:: plots/zt_corners.png
   :width: 560

The input-referred noise density is shown at the five corners, with the
model's own density at the noisiest corner. Its rise above 500 kHz is the
model's en through the photodiode's capacitance.

.. image:: plots/noise_density.png
   :width: 560

The DC transfer over -8 to 20 uA shows both clip levels at tt and ss_hot.

.. image:: plots/dc_transfer.png
   :width: 560

The response to a 0 to 4 uA step is shown at tt and ss_hot.

.. image:: plots/step_response.png
   :width: 560

9. Behavioural model
--------------------

model/pelora_tia.va is a Verilog-A model for OpenVAF with the ports of
pelora_tia. It holds IN at VREF plus an input noise voltage en, through a
1 S conductance, and takes the photocurrent Iph as the current drawn out of
IN. The output follows two poles and a first-order all-pass,

    y'' + (w0 / q) y' + w0^2 y = w0^2 g (V(VREF) + vos + zt (Iph + in))

    OUT = g clip(y (1 - s tau/2) / (1 + s tau/2))

with w0 = 2 pi f0, built from three internal nodes with ddt. The all-pass
adds the delay tau of the transistors' poles above the band and leaves the
magnitude as it is. The clip is soft (a 5 mV knee), between vlow and
VDD - headroom. The input noise in is a white current of density in_psd,
and en a white voltage of density en_psd, which the photodiode's
capacitance C turns into a current en s C at IN, as the input pair's noise
does in the transistors.

The gate g turns the front end on. An enable, high while PD is below VDD/2
and VDD is above the lowest working supply vwork, charges a wake-up state
with the time constant twake, and g rises from 0 to 1 as that state crosses
half-way. This gives the time in which the transistors' mirrors and stages
start. With g at 0, OUT is at VSS and IN returns to OUT through zt, as IN
does through Rf in the transistors. The model draws idd from VDD, or idd_pd
while off, times a logistic rise with VDD,
1 / (1 + exp(-(VDD - vsupply) / wsupply)), and presents IBIAS as a
resistor rbias.

The model bench (`model` in signoff/pelora.toml, model/fit.tcl) fits every
parameter at each corner from its own transistor runs on the extracted
tia_core and tia_bias. Its decks are a DC sweep from -8 to 20 uA, ac at 0
and 4 uA, noise at 0 and 4 uA up to 2 MHz and at 0 uA up to 100 MHz, a
0 to 4 uA step, a sweep of VDD from 1.0 V down to 0.1 V at 2 uA and a PD
release at 2 uA. The fits are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Parameter
     - Fit
   * - zt, vos
     - chord over 0 to 4 uA, and OUT - VREF at 0 uA
   * - f0, q
     - least-squares fit of the magnitude up to the -3 dB frequency,
       averaged over 0 and 4 uA
   * - tau
     - low-frequency group delay of the transistors (1 to 30 kHz) less
       the poles' own 1 / (w0 q)
   * - vlow, headroom
     - where OUT stops falling and stops rising in the DC sweep
   * - en_psd
     - the model's rise of the squared input noise density over 1 to
       2 MHz (a + b f^2) set to the transistors'
   * - in_psd
     - the transistors' input noise over 1 kHz to 2 MHz, less what the
       bench's VREF source, the photodiode's shunt and en give the model
   * - idd, idd_pd
     - supply current at 0 uA, with PD low and high
   * - vsupply, wsupply
     - VDD at half of idd, and the width that puts the model's current on
       the transistors' at 0.5 V
   * - vwork
     - VDD where OUT rises past VDD/2 in the VDD sweep
   * - twake
     - the transistors' time from PD's fall to half of OUT's swing, less
       their step delay, over ln 2, then up to four secant steps of the
       model until its time from PD's fall to OUT within 4 mV is within
       0.2 % of the transistors'
   * - rbias
     - IBIAS pin voltage over its current at 0 uA

The bench then compiles the model with openvaf, runs it through the same
decks and prints its errors. The fitted parameters of the front-end run are
listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14 14

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - zt (kOhm)
     - 99.53
     - 108.48
     - 111.03
     - 88.85
     - 90.90
   * - vos (mV)
     - -0.49
     - -0.29
     - -0.62
     - -0.40
     - -0.88
   * - f0 (MHz)
     - 3.175
     - 3.302
     - 2.543
     - 4.013
     - 3.098
   * - q
     - 0.703
     - 0.575
     - 0.708
     - 0.707
     - 0.858
   * - tau (ns)
     - 4.40
     - 3.65
     - 6.41
     - 3.53
     - 5.48
   * - vlow (mV)
     - 3.7
     - 3.1
     - 6.0
     - 2.8
     - 6.1
   * - headroom (mV)
     - 7.7
     - 5.9
     - 6.7
     - 8.4
     - 12.3
   * - sqrt(in_psd) (pA/sqrt(Hz))
     - 0.471
     - 0.389
     - 0.501
     - 0.435
     - 0.564
   * - sqrt(en_psd) (nV/sqrt(Hz))
     - 24.0
     - 18.6
     - 31.9
     - 18.1
     - 30.9
   * - idd (uA)
     - 269.0
     - 253.1
     - 260.8
     - 275.6
     - 279.9
   * - idd_pd (nA)
     - 1.05e+03
     - 1.01e+03
     - 1.31e+03
     - 1.02e+03
     - 4.02e+03
   * - vsupply (V)
     - 0.584
     - 0.633
     - 0.605
     - 0.557
     - 0.536
   * - wsupply (mV)
     - 43.7
     - 40.3
     - 53.2
     - 44.0
     - 51.0
   * - vwork (V)
     - 0.365
     - 0.467
     - 0.344
     - 0.363
     - 0.230
   * - twake (us)
     - 0.661
     - 0.697
     - 0.812
     - 0.571
     - 0.666
   * - rbias (kOhm)
     - 500
     - 547
     - 541
     - 462
     - 454

The model's agreement with the transistors in the same decks is listed in
the table below. The bandwidth error is the locked row model_bandwidth,
and the rows model_wide_noise, model_delay, model_wake and
model_low_supply are own rows of signoff/pelora.toml. The supply current at
0.5 V is one of the two points that set wsupply, so its row holds the
compiled model to its card rather than its shape.

.. list-table::
   :header-rows: 1
   :widths: 36 9 9 9 9 9 19

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Limit
   * - Bandwidth error, worse of 0 and 4 uA (%)
     - 0.33
     - 0.27
     - 1.21
     - 0.21
     - 0.44
     - at most 10 (model_bandwidth)
   * - Noise error, 1 kHz to 2 MHz (%)
     - 0.02
     - 0.02
     - 0.04
     - 0.01
     - 0.01
     -
   * - Output noise error, 1 kHz to 100 MHz (%)
     - 0.50
     - 1.75
     - 1.04
     - 0.55
     - 2.74
     - at most 10 (model_wide_noise)
   * - Clip level error (mV)
     - 0.07
     - 0.01
     - 0.09
     - 0.03
     - 0.01
     -
   * - Step delay error, half swing (%)
     - 2.61
     - 2.58
     - 2.55
     - 2.58
     - 2.55
     - at most 3 (model_delay)
   * - Wake-up error, PD release to within 4 mV (%)
     - 0.21
     - 0.38
     - 0.23
     - 1.11
     - 2.14
     - at most 20 (model_wake)
   * - Supply current error at VDD 0.5 V (uA)
     - 1.9e-05
     - 3.9e-06
     - 1.7e-05
     - 3.4e-05
     - 2.7e-05
     - at most 1 (model_low_supply)

The figures behind the new rows are listed in the table below, from the
same runs.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Output noise, 1 kHz to 100 MHz, transistors (uV rms)
     - 199.8
     - 159.1
     - 209.9
     - 190.7
     - 253.7
   * - Output noise, 1 kHz to 100 MHz, model (uV rms)
     - 198.8
     - 161.8
     - 212.1
     - 189.6
     - 246.8
   * - Step delay to half swing, transistors (ns)
     - 78.5
     - 81.2
     - 98.6
     - 62.2
     - 76.7
   * - Step delay to half swing, model (ns)
     - 76.5
     - 79.1
     - 96.1
     - 60.6
     - 74.7
   * - Group delay at 1 to 30 kHz, transistors (ns)
     - 75.6
     - 87.5
     - 94.8
     - 59.7
     - 65.3
   * - Group delay at 1 to 30 kHz, model (ns)
     - 75.6
     - 87.5
     - 94.8
     - 59.7
     - 65.3
   * - PD release to OUT within 4 mV, transistors (us)
     - 0.810
     - 0.910
     - 0.998
     - 0.699
     - 0.758
   * - PD release to OUT within 4 mV, model (us)
     - 0.812
     - 0.914
     - 1.000
     - 0.707
     - 0.774
   * - Supply current at VDD 0.5 V, transistors (uA)
     - 34.06
     - 8.88
     - 31.73
     - 59.11
     - 92.62
   * - Supply current at VDD 0.5 V, model (uA)
     - 34.06
     - 8.88
     - 31.73
     - 59.11
     - 92.62
   * - Lowest working supply, transistors (V)
     - 0.365
     - 0.467
     - 0.344
     - 0.363
     - 0.230
   * - Lowest working supply, model (V)
     - 0.365
     - 0.466
     - 0.345
     - 0.365
     - 0.232

The model's poles are fitted with the 2 pF photodiode and the 5 pF load of
section 3, and the model holds for those alone. A larger photodiode or load
lowers the transistors' bandwidth and raises their peaking, as the
operating figures of section 4 show, where the model keeps its fitted f0
and q. The supply ripple and the output impedance do not reach the model
either, because its OUT is an ideal source. Its step reaches half its swing
about 2.5 % early at every corner, because tau makes up the group delay at
low frequency and the transistors' higher poles delay the step a little
more. Its noise is white in current and voltage, while the transistors show
flicker noise below about 50 kHz. The model holds IN at VREF even while OUT
is clipped and leaves the clip at once, where the transistors let IN move
and take time to recover. On waking, the transistors' OUT overshoots to
about 1.1 V before it settles, which the model does not, and it reaches
half-way sooner than the model, whose twake is fitted on the settling. The
supply current follows one logistic through half of idd and through the
0.5 V point. Each corner has its own parameters, and only the high clip
level, the lowest working supply and the supply current follow VDD within
a corner.

10. Long records
----------------

Records too long for CI are written by `make records` into doc/records/.
The DC transfer record sweeps the photocurrent from 0 to 6 uA in 10 nA
steps on the transistors, with tia_core and tia_bias extracted, at all five
corners, and runs the fitted model through the same deck beside them. The
encoder record drives the fitted model with 2000 edges at tt and ss_hot and
checks one edge against the transistors. Each record names its corner and
command and lists its misses.

The DC records were written by `make records` at commit 88a8332, which ran
the model bench at each corner and then
`tclsh records/record.tcl dc_transfer C build/records/C/fit
doc/records/dc_transfer_C.rst`. The chord error is taken against Rf's own
value at each point, as the zt_error row takes it. Below its knee the model
gives zt times the photocurrent exactly, with zt from the transistors' own
chord, so the model's chord error is near zero by construction and is
given only as the model's. The figures are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 35 10 10 10 10 10 15

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - View
   * - Largest chord error against Rf's own value over 0 to 4 uA, at
       10 nA (%)
     - -0.208
     - -0.146
     - -0.283
     - -0.157
     - -0.315
     - extracted
   * - Rf's own value at 4 uA (kOhm)
     - 99.70
     - 108.61
     - 111.29
     - 88.97
     - 91.15
     - extracted
   * - Largest deviation from the best line over 0 to 6 uA (mV)
     - +0.05
     - -0.94
     - -2.84
     - +0.03
     - +0.05
     - extracted
   * - Clip begins below 6 uA
     - no
     - no
     - no
     - no
     - no
     - extracted
   * - OUT at 6 uA, model less transistors (mV)
     - -0.05
     - +1.22
     - +3.75
     - -0.03
     - -0.07
     - model, extracted
   * - Model's largest chord error against its card's zt (%)
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0001
     - -0.0001
     - model

The transistors' chord error is largest at the first sweep point and falls
with the current, and it lies close to the zt_error row of section 4, which
is taken in 0.5 uA steps. At ss_hot the transistors compress above 5 uA,
2.8 mV below their best line at 6 uA, while the model's knee is narrower,
so the model reads 3.75 mV high there. No corner clips below 6 uA.

The encoder records were written by `tclsh records/record.tcl encoder C
build/records/C/fit doc/records/encoder_C.rst` at tt and ss_hot at commit
2827fd1, on the model fitted by the `make records` run of the DC records.
The seeded noise now carries the model's en as well as in_psd, so the
edges spread about 1.7 times wider than with in_psd alone (35 ps of sigma
at tt before). The main figures are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss_hot
     - View
   * - 2000 edges at 250 kHz with seeded input noise, worst settled error
       (%)
     - 0.134
     - 0.140
     - model
   * - Same pattern, typical settled error (%)
     - 0.022
     - 0.023
     - model
   * - Same pattern, edge delay, mean (ns)
     - 76.36
     - 95.92
     - model
   * - Same pattern, edge delay, sigma and peak-to-peak, larger of rising
       and falling edges (ps)
     - 59 and 403
     - 72 and 583
     - model
   * - Step of one edge, model against transistors (mV)
     - +0.000
     - +0.001
     - model, extracted
   * - Delay of one edge, model against transistors (ns)
     - -1.96
     - -2.44
     - model, extracted

No figure of the records misses a limit of the specification.

11. Verification
----------------

`make check`, which CI runs on every change, builds the netlists and the
layout and runs the own known-answer tests of the bench measurements, the
model fit, the records, the operating record, the search logic's testbench
script and the layout rule script. It then runs `signoff
run` on each configuration in signoff/ (pelora.toml, tia_core.toml,
tia_bias.toml and acm_out.toml) and the own measurement of LU.b and the
wide-line spacing rules on tia_core and tia_bias. The release bars
(`signoff run --release`) are run only while signoff/pending is empty.
Otherwise `make check` prints a line saying that they were skipped, and it
always ends by printing signoff/pending. The verdicts of the front-end run
and of the three block runs of section 7 are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Configuration
     - Verdict
     - Open or failed
   * - signoff/pelora.toml
     - SIGNOFF OPEN
     - alc_noise, alc_wake
   * - signoff/tia_core.toml
     - SIGNOFF PASS
     -
   * - signoff/tia_bias.toml
     - SIGNOFF PASS
     -
   * - signoff/acm_out.toml
     - SIGNOFF PASS
     -

signoff/pending holds the rows of the ambient-light cancellation that are
not met yet and the parts of the specification that are not built yet, so
the release bars are skipped. Its rows are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Row
     - Open or not built
   * - pelora:spec:alc_noise
     - the DAC's added noise with 7.94 uA cancelled, 1.93 nA to 1.985 nA
       against 1.6 nA after three recorded attempts
   * - pelora:spec:alc_wake
     - a search from code 0 at 4.05 uA ends one code low at ss_hot,
       1.38 LSB against 1 LSB, with or without a power-down before it
   * - alc_dac
     - the DAC's layout, and the sigma of its DNL and INL over 40 samples
   * - alc_cmp
     - the comparator's layout
   * - alc_sar
     - the search logic's OpenROAD flow, and its synthesised netlist at
       transistor level at ss_cold
   * - alc_residual_mc
     - the search's residual on 40 mismatch samples at 4.05 uA
   * - tia_gain
     - the second range's cell, a schematic: its layout, its configuration
       of kind analog and its extracted view in the front end

Each planted fault is applied as a patch, rebuilt and run by its
configuration, which passes only if the named check fails. The faults and
what caught them in the runs on this design are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 24 14 34 28

   * - Fault
     - Configuration
     - Slip
     - Caught by
   * - acm_tail_inputs_swapped
     - pelora.toml
     - acm_amp's inputs swapped in acm_tail, so the tail mirror's loop
       has positive feedback
     - copy_tail_mean, -100 % at ss_cold
   * - cf_twice_its_units
     - pelora.toml
     - Cf drawn at twice the area of its unit
     - bandwidth, 1.05 MHz at ss_cold
   * - core_rail_without_ties
     - tia_core.toml
     - the second stage's substrate tie strip drawn as bare Metal1
       without ties
     - own LU.b measurement (`make rules`)
   * - sar_keeps_bit_on_wrong_sense
     - pelora.toml
     - the search keeps a trial's bit when the comparator says OUT is
       below IN
     - sar_bench, 1068 failures
   * - gain_switch_narrow
     - pelora.toml
     - S_a and S_b of the second range's T-switch drawn 2 um wide
     - lin_low, 36.6 % at ss_cold

The crossings of process, supply, temperature and passives beyond the five
corners are recorded in crossings.rst, from `make crossings` on this design
with the drawn core and bias block extracted. Every row is met at every
crossing, with the phase margin at 53.8 deg (ff at 1.0 V and 105 C) and the
bias sinks within 0.60 % at worst.

12. Ambient-light cancellation
------------------------------

An encoder at standstill gives a DC photocurrent that would take OUT
toward its clip. The ambient-light cancellation (ALC) measures it with the
LED dark and then draws it from IN through a current DAC, held as a 7-bit
code. A held code never droops, where a held analog voltage in this kit
would move by hundreds of volts per second at 105 C through gate and
junction leakage.

12.1 Operation
~~~~~~~~~~~~~~

A pulse on START (50 ns or longer, from any clock domain) sets a capture
flop whose synchronised copy clears it, so a pulse shorter than a period is
kept. Two synchroniser stages later the search sets the MSB on a rising
edge of CLK, and the comparator decides at the end of that period whether
OUT still stands above IN. The bit is kept if it does. Seven such trials
take the code from the MSB down, and DONE rises 11 periods after START
(10.95 us at 1 MHz). During each trial the DAC adds half an LSB, and the
residual after the searches of the search bench stays within its 1 LSB
limit (section 12.3). The comparator senses the drop across the feedback
network, OUT against IN, so the front end's own offset does not enter the
result. DONE and CODE hold until the next START, RST_N or ALC low. The
search runs in the 100 kOhm range.

The pins of the ALC are listed in the table below. They are CMOS levels of
VDD.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Type
     - Function
   * - ALC
     - input
     - high enables the cancellation; low, the default, turns every DAC
       bit into its dump, stops the strobe, and clears CODE and DONE
   * - CLK
     - input
     - search clock, 1 MHz (0.25 MHz to 1 MHz)
   * - START
     - input
     - a rising pulse of 50 ns or longer starts a search; a START during a
       search restarts it
   * - RST_N
     - input
     - reset, asserted asynchronously and released on CLK
   * - DONE
     - output
     - high from the end of a search until the next START, RST_N or ALC
       low
   * - CODE6 to CODE0
     - output
     - the held code, 62.5 nA a step drawn from IN

The modes are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 24 60

   * - Mode
     - Pins
     - Behaviour
   * - default
     - ALC low
     - the front end of sections 1 to 11; the DAC's units run into their
       dump and the comparator is powered down
   * - search
     - ALC high, START pulsed, LED dark
     - seven trials, the comparator powered only while the search runs
   * - hold
     - ALC high, DONE high
     - the DAC draws the code's current from IN until ALC falls or a new
       search starts, through power-down as well, so the code holds again
       as soon as the front end has started after PD falls (section 5)

12.2 Blocks
~~~~~~~~~~~

alc_dac (xschem/alc_dac.sch) is a binary-weighted PMOS current DAC of 127
units and a half unit. A unit is 0.5 um by 40 um (20 um2 of gate, for a
unit sigma near 0.9 % and gm/ID near 7 /V for its noise) under a
self-cascode of W/L = 1. Each bit has one pair of steering switches, so
only eight drains touch IN, and its off current runs into a diode-loaded
dump near VREF, so that every unit keeps running and a bit only steers
its current. The reference diode of 16 units is 41 um
long against the units' 40 um, which puts the step 2.5 % high before the
gate leakage of the 2860 um2 on its gate line takes 0.8 % (tt) to 2.4 %
(ff_hot) back. Its 1 uA comes from the sink IL of tia_bias, drawn with the
other three sinks, and IL stays on in power-down. With ALC high the units
keep running while PD is high, so the gate line keeps its bias and a held
code is valid once the front end has started. With ALC low, PD pulls the
gate line to VDD and every unit stops, and IL then needs up to 37 us to
bring the line back (section 5).

alc_cmp (xschem/alc_cmp.sch) is two PMOS preamplifier stages with their
bodies on their tails, for a gain near 27, ahead of a PMOS StrongARM latch
strobed by CLK and an SR latch that PD clears. Its input pair is 120 um2 a
device, for an offset sigma of 0.41 mV. Each input reaches its gate through
an NMOS switch that is open in power-down, because the pair's gate holds a
channel even with its tail off, and a PMOS clamp then holds the gate at
VDD, so the open switch draws no current from IN. HALF, high only during a search, powers the
comparator through a NAND with PD, so nothing of it loads IN while a code
is held.

alc_sar (rtl/alc_sar.sv) is synthesisable SystemVerilog. In the
front-end testbenches it runs in Icarus through ngspice's d_cosim, and its
outputs reach the DAC and the comparator through the kit's standard cells
at transistor level, so the DAC sees real edges from VDD.

12.3 Characteristics
~~~~~~~~~~~~~~~~~~~~

The figures below come from the front-end run of section 4 (commit
76f4ac7), with tia_core and tia_bias extracted and
the DAC, the comparator and the standard cells as schematics, since they
are not drawn yet. The search and the signal rows run the whole front end.
The DAC's bench holds IN at VREF and drives every code, and the
comparator's bench feeds it from 1 kOhm sources behind 2 pF and 5 pF.
Typical is tt, and minimum and maximum are taken over the five corners.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 12 12 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Bench
   * - residual after a search at 0.3, 2.1, 4.05, 5.0 and 7.9 uA of
       ambient
     -
     - 0.44
     - 0.52
     - at most 1
     - LSB
     - alc
   * - residual after a search started 2.2 us after PD release, ALC high
       through power-down, 4.05 uA
     - 0.15
     - 0.28
     - 1.38
     - at most 1
     - LSB
     - alc_wake
   * - START to DONE at 1 MHz
     - 10.95
     - 10.95
     - 10.95
     - at most 11
     - us
     - alc
   * - code found at 7.9 uA
     - 123
     - 123
     - 126
     -
     -
     - alc
   * - DAC step (LSB)
     - 62.6
     - 63.5
     - 63.9
     -
     - nA
     - alc_dac
   * - DAC full scale, code 127
     - 7.95
     - 8.07
     - 8.11
     -
     - uA
     - alc_dac
   * - DNL
     -
     - 0.0001
     - 0.061
     - at most 0.5
     - LSB
     - alc_dac
   * - INL, end-point line
     -
     - 0.0001
     - 0.121
     - at most 1
     - LSB
     - alc_dac
   * - leakage into IN with ALC low
     -
     - 0.0001
     - 0.012
     - at most 1
     - nA
     - alc_dac
   * - highest IN at which the DAC holds its current
     - 0.41
     - 0.675
     - 0.80
     -
     - V
     - alc_dac
   * - comparator offset, sigma of 40 samples at tt
     -
     - 0.41
     -
     - at most 0.5
     - mV
     - alc_cmp
   * - kickback at OUT when the comparator decides
     - 0.12
     - 0.26
     - 0.46
     - at most 1.5
     - mV
     - alc_kick
   * - added input noise, 7.94 uA cancelled, 1 kHz to 2 MHz
     - 1.93
     - 1.97
     - 1.985
     - at most 1.6
     - nA
     - alc_noise
   * - supply with ALC low, at tt
     -
     - 9.15
     -
     - at most 10
     - uA
     - alc_idle
   * - supply during a search, at tt
     -
     - 15.3
     -
     -
     - uA
     - alc_idle

The added noise misses its limit at every corner and stands in
signoff/pending. The units run near 7 /V of gm/ID, and the reference and IL
noise are mirrored into them; source-degenerated upper bits are the next
step. The step is 1.6 % high at tt by design, so that gate leakage on the
DAC's gate line cannot take the full scale below 7.9 uA (it is 7.95 uA at
ff_hot). The DAC holds its current within 0.1 % up to 0.41 V of IN at
ss_cold, below the 0.57 V of the compliance budget in Pelora architecture,
section 8.2. IN stays near VREF except in a trial's overload, and the
search ends within its residual at every corner.

A search started 2.2 us after a PD release, with ALC high through
power-down, ends within 1 LSB at every corner but ss_hot, where it ends on
code 63 with 1.38 LSB and code 64 would leave 0.58 LSB. That search starts
from code 0, and at ss_hot it ends on 63 alike with START 5 us or 20 us
after the release (`signoff sim signoff/pelora.toml alc_wake --corner
ss_hot --at wake_wait=...`), while the searches of the alc bench, which
start from the previous code, end on 64. The row alc_wake stands in
signoff/pending.

12.4 Default and hold modes
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The locked rows of the front end hold with the ALC's blocks attached and
idle, and all but the noise row hold again with 7.9 uA of ambient current
cancelled by code 126 held, as the table below gives from the same run.
With the code held the noise row fails at every corner, because the DAC's
own noise adds to the front end's (row alc_noise, section 12.3). Its cell
comes from the alc_noise bench, with 7.94 uA cancelled by code 127. Each
figure is the worst over the five corners.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Row
     - ALC idle
     - 7.9 uA cancelled
     - Limit
     - Corner of the worst
   * - DC transimpedance error, 0 to 4 uA
     - 0.31 %
     - 0.31 %
     - at most 0.5 %
     - ff_hot
   * - -3 dB bandwidth
     - 2.51 MHz
     - 2.51 MHz
     - at least 2 MHz
     - ss_hot
   * - phase margin
     - 54.1 deg
     - 53.8 deg
     - at least 50 deg
     - ff_hot
   * - settled step of the encoder pattern
     - 0.27 %
     - 0.27 %
     - at most 1 %
     - ff_hot
   * - input noise, 1 kHz to 2 MHz
     - 1.02 nA
     - 2.23 nA, fails
     - at most 1.5 nA
     - ff_hot
   * - supply current at tt
     - 270 uA
     -
     - at most 400 uA
     - tt
   * - start-up, PD release to OUT within 4 mV
     - 1.02 us
     - 3.07 us
     - at most 20 us
     - ss_hot, ff_hot

13. Second gain range
---------------------

GAIN high puts Rf2 and Cf2 in parallel with Rf and Cf, which gives 25 kOhm
of transimpedance for 0 to 16 uA of photocurrent over the same 0.3 V to
0.7 V of OUT. The range sits in its own cell, tia_gain, placed beside the
left edge of the drawn core where FB and INN leave it, so the core is
unchanged. tia_gain is a schematic and is not drawn yet, and the
behavioural model of section 9 covers the default range alone.

13.1 Operation
~~~~~~~~~~~~~~

The switch sits at the virtual-ground end of the network, on FB, which the
loop holds at VREF. It therefore stays at a fixed voltage and carries only
the feedback current, up to 12 uA at 16 uA of photocurrent. It is a
T-switch: S_a joins the far end of Rf2 and Cf2 to a middle node, S_b joins
that node to FB, and S_c holds it at VREF while the range is off, so that S_b
has no voltage across it and Cf2 stays off the summing node in the default
range. The on-resistance of S_a and S_b is part of the range's value, and
Rf2 is made smaller by it. The range's reference value is that of its whole
network at zero current, switch included, taken in the loop from the first
step of the DC sweep.

GAIN reaches the switch through the search logic as gain_sw, which is GAIN
while no search runs. During a search the range stays at 100 kOhm, and the
code found is kept when GAIN rises, so it cancels the same current in the
25 kOhm range. gain_sw is combinational from a flop, so the range follows
GAIN at once whether CLK runs or not and while RST_N is low. Under PD the
range is off.

The pin of the second range is listed in the table below. It takes CMOS
levels of VDD.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Type
     - Function
   * - GAIN
     - input
     - high selects 25 kOhm for 0 to 16 uA; low, the default, 100 kOhm.
       Held at 100 kOhm during a search

13.2 Cell
~~~~~~~~~

The devices of tia_gain (xschem/tia_gain.sch, ports VDD VSS VREF SUM OUT
GAIN PD, with SUM on FB) are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Device
     - Size
     - Reason
   * - Rf2
     - 16 rppd units of 2 um by 15.8 um in series
     - Rf's width, so that the two ranges track over process and
       temperature; with the switches and Rf the network is 25.0 kOhm at tt
   * - Cf2
     - cap_cmim, 26.2 um by 26.2 um (about 1.05 pF)
     - between about 0.65 pF (50 deg at ff_hot) and 2.1 pF (2 MHz at
       ss_hot), toward the low end for the noise
   * - S_a, S_b
     - sg13_lv_nmos, 16 um in two fingers by 0.13 um
     - at 1.0 V the gate is only 0.7 V above the channel, so a narrow
       switch bends the range
   * - S_c
     - sg13_lv_nmos, 1 um by 0.13 um
     - holds the middle node at VREF while the range is off
   * - drive
     - sg13g2_inv_1, sg13g2_nor2_1, sg13g2_inv_1
     - S_a and S_b on with GAIN high and PD low, S_c on otherwise

The switch width comes from a DC sweep of the network alone in ngspice at
ss_cold, 1.0 V and -40 C, with the switch gates at VDD: over 0 to 16 uA the
network moved by 0.18 % with 10 um switches and by 0.05 % with 16 um.

13.3 Characteristics
~~~~~~~~~~~~~~~~~~~~

The figures below come from CI's run of `signoff run signoff/pelora.toml`
at commit 9d15de3, with tia_core and tia_bias extracted and tia_gain, the
ALC's blocks and the standard cells as schematics. The ac, loop, noise and
encoder testbenches ran the range with gain = 1, which also takes their
full scale to 16 uA, and dc_low and gain_switch run it by their own decks.
Typical is tt, and minimum and maximum are taken over the five corners.
Where a bench prints a figure at 0 uA and at 16 uA, each corner counts
with the worse of the two.

.. list-table::
   :header-rows: 1
   :widths: 36 9 9 9 13 8 16

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Bench
   * - Network value at zero current
     - 22.33
     - 25.00
     - 27.98
     -
     - kOhm
     - dc_low
   * - Transimpedance against the network, 0 to 16 uA (zt_error_low)
     - 0.17
     - 0.25
     - 0.39
     - at most 0.5
     - %
     - dc_low
   * - Incremental transimpedance at 16 uA against 0 uA (lin_low)
     - 0.046
     - 0.063
     - 0.099
     - within 0.5
     - %
     - dc_low
   * - OUT at 16 uA
     - 0.656
     - 0.699
     - 0.746
     -
     - V
     - dc_low
   * - -3 dB bandwidth (bandwidth_low)
     - 3.78
     - 4.74
     - 6.04
     - at least 2
     - MHz
     - ac
   * - Peaking of the response
     - 0
     - 0
     - 0.007
     -
     - dB
     - ac
   * - Phase margin (phase_margin_low)
     - 56.6
     - 62.6
     - 67.2
     - at least 50
     - deg
     - loop
   * - Input noise current, 1 kHz to 2 MHz, ALC idle (noise_low)
     - 1.46
     - 1.82
     - 2.29
     - at most 2.5
     - nA rms
     - noise
   * - Settled step of a 0 to 16 uA square wave at 250 kHz (function_low)
     - 0.14
     - 0.22
     - 0.35
     - at most 1
     - %
     - encoder
   * - OUT 5 us after a GAIN edge, against its settled value (gain_switch)
     - 0
     - 0
     - 0
     - at most 1
     - %
     - gain_switch
   * - OUT 1 us after a GAIN edge, against its settled value
     - 0
     - 0.0001
     - 0.0023
     -
     - %
     - gain_switch
   * - zt_error_low, worst of 40 mismatch samples at ss_cold
     -
     - 0.174
     -
     - at most 0.5
     - %
     - dc_low
   * - lin_low, worst of 40 mismatch samples at ss_cold
     -
     - 0.096
     -
     - within 0.5
     - %
     - dc_low

The noise is higher than in the default range because 4kT/R of the
25 kOhm network gives 1.15 nA at 27 C alone, and the OTA's voltage noise
reaches the input through a four times smaller feedback resistance. The
gain_switch testbench toggles GAIN at 4 uA through the logic with CLK at
0.25 MHz, with CLK stopped, and with CLK stopped and RST_N low. At every
edge OUT moved by the ratio of the two ranges within the bench's 20 % (3.97
to 4.03 on the last edge), and 1 us after an edge it was within 0.003 % of
its settled value at every corner. The
photodiode's own shot noise is not included in the noise figure, and the
ALC's added noise is its own row (section 12.3).

13.4 Default mode with the range attached
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With GAIN low only S_a's and S_b's off-state leakage and S_b's junction at
FB remain. The locked rows of the front end with tia_gain attached and off
are listed in the table below, from the front-end run of section 4, next to
the run at commit 35e8db0, which was made before the cell was attached.
Each figure is the worst over the five corners.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Row
     - Range attached
     - Before the cell
     - Limit
     - Corner of the worst
   * - DC transimpedance error, 0 to 4 uA
     - 0.31 %
     - 0.31 %
     - at most 0.5 %
     - ff_hot
   * - -3 dB bandwidth
     - 2.51 MHz
     - 2.51 MHz
     - at least 2 MHz
     - ss_hot
   * - phase margin
     - 54.1 deg
     - 54.2 deg
     - at least 50 deg
     - ff_hot
   * - input noise, 1 kHz to 2 MHz
     - 1.02 nA
     - 1.02 nA
     - at most 1.5 nA
     - ff_hot
   * - settled step of the encoder pattern
     - 0.27 %
     - 0.27 %
     - at most 1 %
     - ff_hot
   * - supply current at tt
     - 270 uA
     - 270 uA
     - at most 400 uA
     - tt

In the run of section 13.3 the search bench stopped at ss_cold with a time
step too small (design failures, item 36). With 1 TOhm shunts in the search bench,
`signoff sim signoff/pelora.toml alc --corner ss_cold` at commit ea2b582
gives a residual of 0.421 LSB and a search time of 10.95 us.
