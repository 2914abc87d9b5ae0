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
in the block, and a power-down pin turns the whole block off.

.. code-block:: text

                           VDD
      +---------------------+--------------------+
      |                     |                    |
  tia_bias            acm_tail 1:20        acm_out 1:150
  IBIAS, PD           20 uA |              150 uA |
  IT IO IA, PDB             v                     v
                      PMOS pair --------> Miller stage ---+---> OUT
  VREF 0.3 V -------> INP    INN                          |
                              ^                           |
                              +---- FB --- Rf || Cf ------+
                              |
                        IN, photodiode

The core (tia_core, both stages with both mirrors and the feedback network)
is drawn and extracted. The bias block tia_bias is a schematic.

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
     - bias current of 1 uA sunk into the block, at about 0.3 V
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

The figures come from one run of `signoff run signoff/pelora.toml` at the
five corners of the table below. Typical is the tt corner, and minimum and
maximum are taken over all five. Every testbench that places the front end
simulates the drawn core as its extracted netlist (capacitance only) and
tia_bias as its schematic, and the view column says so as "extracted".
Figures marked "schematic" place the mirror cells alone as schematics.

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

The electrical characteristics are listed in the table below. The bench
column names the testbench of signoff/pelora.toml that printed the figure.
Limits of the specification are given where it sets one.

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
     - 0.30
     - %
     - at most 0.5
     - dc
     - extracted
   * - Output offset at 0 uA, OUT - VREF
     - -0.86
     - -0.48
     - -0.29
     - mV
     -
     - model
     - extracted
   * - -3 dB bandwidth at 0 uA
     - 2.52
     - 3.15
     - 4.00
     - MHz
     - at least 2
     - ac
     - extracted
   * - -3 dB bandwidth at 4 uA
     - 2.58
     - 3.17
     - 4.01
     - MHz
     - at least 2
     - ac
     - extracted
   * - Peaking of the response
     - 0
     - 0
     - 0.35
     - dB
     -
     - ac
     - extracted
   * - Phase margin of the transimpedance loop
     - 55.3
     - 61.9
     - 68.0
     - deg
     - at least 50
     - loop
     - extracted
   * - Input noise current, 1 kHz to 2 MHz
     - 0.68
     - 0.84
     - 1.02
     - nA rms
     - at most 1.5
     - noise
     - extracted
   * - Settled step of a 0 to 4 uA square wave at 250 kHz, error against Rf
     - 0.12
     - 0.17
     - 0.26
     - %
     - at most 1
     - encoder
     - extracted
   * - Delay of a 0 to 4 uA step to half its swing
     - 61.8
     - 78.0
     - 97.5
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
     - 6.5
     - mV
     -
     - model
     - extracted
   * - Supply current at 0 uA
     - 245.9
     - 263.1
     - 289.7
     - uA
     -
     - model
     - extracted
   * - Supply current at typical, 1.2 V, 27 C, bias source included
     -
     - 264.1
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
transistor runs, which the model is fitted to.

The output clips softly at both ends. In the DC sweep of the model bench,
OUT rises with the photocurrent until it is within the highest-output
figure of VDD, which it reaches near 6.2 uA at ss_hot and 9.0 uA at tt.
Past that point IN is no longer held at VREF.

5. Power-down and start-up
--------------------------

PD high turns off the three bias sinks and both feedback OTAs, pulls both
pass gates to VDD and the second-stage gate to VSS, and pulls OUT to VSS
through an NMOS switch, so the next stage sees a defined low. The front end
has no self-biased loop, because every current comes from IBIAS. After PD
falls, each mirror loop finds its operating point from a pass gate at VDD.
The characteristics are listed in the table below.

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
   * - Supply current into VDD with PD high
     - 0.003
     - 0.045
     - 2.91
     - uA
     -
     - model
     - extracted
   * - OUT with PD high
     -
     - 0.0004
     - 0.065
     - mV
     -
     - model
     - extracted
   * - Start-up, PD release to OUT within 4 mV of its final value at 2 uA
     - 0.99
     - 1.17
     - 1.36
     - us
     - at most 20
     - startup
     - extracted

The largest power-down current is leakage at ff_hot. The supply bench,
which also counts the bench's 1 uA bias source, gives 1.07 uA at tt.

6. Active current mirrors
-------------------------

Both mirrors hold their copy with the pass device in its linear region at
1.0 V. The copy error follows sigmaI/I = sqrt((sigmaVos/Vdrop)^2 +
(sigmaR/R)^2) with a sense drop Vdrop of 120 mV. The copy bench places each
mirror alone with its drain held at its in-circuit voltage, and the
acm_loop bench opens each mirror's loop with a Tian probe. Both run the
mirror cells as schematics. The figures are listed in the table below.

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
     - 2.07
     - 1.97
     - %
     - at most 3
     - copy
   * - Copy error, sigma of 40 samples at 1.0 V, worst of ss_cold and
       ss_hot
     - 2.08
     - 1.98
     - %
     - at most 3
     - copy
   * - Copy error, largest mean of 40 samples over the five corners
     - 0.92
     - 0.97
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
     - 4.3 to 9.6
     - MHz
     -
     - acm_loop

The least VSD of acm_out is reached at full-scale output (4 uA), where OUT
stands highest. The second-stage mirror at zero-light output has a copy
error sigma of 1.98 % at 1.0 V, and its largest mean is 0.98 %.

7. Layout
---------

The core tia_core is drawn by the Magic Tcl scripts in layout/ with the
kit's device generators. The input pair is an ABBA row with end dummies in
one n-well tied to the tail, each feedback OTA has its pair and loads in
common-centroid rows with dummies, each mirror's R1 and R2 units are
interleaved in one row with end dummies, and Rf is one row of sixteen units
with end dummies. Cc, Cf and the pass-gate capacitors sit over field with
their bottom plates on OUT or VDD, and a substrate tie strip runs beside
every NMOS row.

.. image:: tia_core.png
   :width: 480

The drawn core passes the kit's DRC and matches its schematic in LVS
(`signoff run signoff/tia_core.toml`). Its size is given in the table
below. tia_bias is not drawn.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Unit
   * - Area of tia_core
     - 47308
     - um2
   * - Width by height
     - 240.7 by 196.5
     - um
   * - Extracted wiring capacitance
     - 2101
     - fF

8. Typical curves
-----------------

The plots are generated by scripts/datasheet_plots.py from the model bench
of `make plots`, which runs `signoff sim signoff/pelora.toml model` at the
five corners. The transistor curves are the front end with the extracted
core and tia_bias as schematic, and the dashed curves are the Verilog-A
model in the same testbench.

The transimpedance at 0 uA is shown at the five corners.

.. image:: plots/zt_corners.png
   :width: 560

The input-referred noise density is shown at the five corners, with the
model's white level at the noisiest corner.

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
pelora_tia. It holds IN at VREF and takes the photocurrent Iph as the
current drawn out of IN. The output follows two poles,

    y'' + (w0 / q) y' + w0^2 y = w0^2 (V(VREF) + vos + zt (Iph + in))

with w0 = 2 pi f0, built from two internal nodes with ddt. OUT is y clipped
softly (a 5 mV knee) between vlow and VDD - headroom, and is pulled to VSS
when PD rises past VDD/2. The input noise in is a white current of density
in_psd. The model draws idd from VDD, or idd_pd under power-down, and
presents IBIAS as a resistor rbias.

The model bench (`model` in signoff/pelora.toml, model/fit.tcl) fits every
parameter at each corner from its own transistor runs on the extracted core
(dc from -8 to 20 uA, ac at 0 and 4 uA, noise at 0 and 4 uA, and a step).
Zt is the chord over 0 to 4 uA, f0 and q are a least-squares fit of the
magnitude up to the -3 dB frequency, averaged over both light levels, and
vlow and the headroom are where OUT stops falling and rising. in_psd is set
so that the model, with the bench's own VREF and photodiode noise, gives
the transistors' integrated noise. The bench then compiles the model with
openvaf, runs it through the same decks and prints its errors. The fitted
parameters of the run of section 4 are listed in the table below.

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
     - 90.91
   * - vos (mV)
     - -0.48
     - -0.29
     - -0.61
     - -0.40
     - -0.86
   * - f0 (MHz)
     - 3.204
     - 3.323
     - 2.581
     - 4.044
     - 3.219
   * - q
     - 0.698
     - 0.571
     - 0.700
     - 0.701
     - 0.831
   * - vlow (mV)
     - 3.7
     - 3.1
     - 6.1
     - 2.8
     - 6.5
   * - headroom (mV)
     - 7.7
     - 5.9
     - 6.7
     - 8.4
     - 12.3
   * - sqrt(in_psd) (pA/sqrt(Hz))
     - 0.590
     - 0.477
     - 0.689
     - 0.510
     - 0.715
   * - idd (uA)
     - 263.1
     - 245.9
     - 257.5
     - 269.0
     - 289.7
   * - idd_pd (nA)
     - 45
     - 3.4
     - 324
     - 6.3
     - 2908
   * - rbias (kOhm)
     - 307
     - 394
     - 298
     - 305
     - 212

The model's agreement with the transistors in the same decks is listed in
the table below. The bandwidth error is the locked row model_bandwidth.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10 10

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Limit
   * - Bandwidth error, worse of 0 and 4 uA (%)
     - 0.32
     - 0.27
     - 1.26
     - 0.20
     - 0.41
     - at most 10
   * - Integrated noise error (%)
     - 0.03
     - 0.04
     - 0.07
     - 0.02
     - 0.00
     -
   * - Clip level error (mV)
     - 0.07
     - 0.01
     - 0.09
     - 0.03
     - 0.01
     -
   * - Step delay error (%)
     - 7.9
     - 6.8
     - 8.7
     - 7.9
     - 9.1
     -

The model is valid for the photodiode and load of section 3, which its
poles include. Its step runs 5 to 9 ns ahead of the transistors, because
the poles above the bandwidth are not modelled. Its noise is white, while
the transistors show flicker noise below about 50 kHz and a density that
rises above 500 kHz, and the white level carries the same integral over
1 kHz to 2 MHz. The model holds IN at VREF even while OUT is clipped and
leaves the clip at once, where the transistors let IN move and take time
to recover. Each corner has its own parameters, and only the high clip
level follows VDD within a corner.

10. Long records
----------------

Records too long for CI run on the fitted model with `make records`, which
fits the model by the model bench at tt and ss_hot and writes the records
in doc/records/. Each record names its corner and command, lists its misses
and checks one point against the transistors at the same corner. The main
figures are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss_hot
     - View
   * - DC transfer over 0 to 6 uA in 10 nA steps, largest chord error
       against zt over 0 to 4 uA (%)
     - 0.0001
     - 0.0000
     - model
   * - Clip begins below 6 uA
     - no
     - no
     - model
   * - OUT at 6 uA, model against transistors (mV)
     - -0.05
     - +3.81
     - both
   * - 2000 edges at 250 kHz with seeded input noise, worst settled error
       (%)
     - 0.102
     - 0.110
     - model
   * - Same pattern, typical settled error (%)
     - 0.020
     - 0.022
     - model
   * - Same pattern, edge delay, mean (ns)
     - 71.75
     - 88.87
     - model
   * - Same pattern, edge delay, sigma and peak-to-peak (ps)
     - 35 and 235
     - 45 and 300
     - model
   * - Step of one edge, model against transistors (mV)
     - +0.001
     - +0.001
     - both
   * - Delay of one edge, model against transistors (ns)
     - -6.2
     - -8.6
     - both

No figure of the records misses a limit of the specification. At ss_hot the
transistors already compress at 6 uA, 0.3 uA short of their clip, while the
model's knee is narrower, so the model reads 3.8 mV high there.

11. Verification
----------------

`make check`, which CI runs on every change, runs the own tests of the
measurements, the model fit and the records, `signoff run` and
`signoff run --release` on signoff/pelora.toml and signoff/tia_core.toml,
and the own layout rule measurement, and prints signoff/pending, which is
empty. The planted
faults are acm_tail_inputs_swapped (caught by copy_tail_mean),
cf_twice_its_units (Cf drawn at twice its area, caught by bandwidth) and
core_rail_without_ties (caught by the own LU.b measurement). The crossings
of process, supply, temperature and passives beyond the five corners are
recorded in crossings.rst.
