# Pelora

Pelora is the photodiode transimpedance front end of an optical encoder
receiver in IHP SG13G2. It converts 0 to 4 uA of photocurrent into 0.3 V to
0.7 V with 100 kOhm of transimpedance and at least 2 MHz of bandwidth, from a
supply of 1.0 V to 1.32 V, over -40 C to 105 C. A two-stage Miller OTA with a
PMOS input pair holds the photodiode at the 0.3 V reference. Its tail source
and second-stage source are active current mirrors, which copy the bias
current with under 0.2 V across them at the bottom of the rail.

```
                     VDD
       +--------------+------------------+-------------------------+
       |              |                  |                         |
   tia_bias      acm_tail 1:20      acm_out 1:150         alc_dac, 7 bits
 IBIAS, PD       20 uA |            150 uA |            62.5 nA LSB, IREF = IL
 IT IO IA IL, PDB      v                   v                       |
               PMOS pair -------> Miller stage ----+----> OUT, 5 pF |
 VREF 0.3 V --> INP    INN                         |               |
                        ^                          |               |
                        +---- FB --- Rf || Cf -----+               |
                        |                          |               |
                  IN, photodiode 2 pF <------------|---------------+
                        |                          |
                        +--> alc_cmp (INM)   (INP) +
                               | decision
                               v
          CLK START RST_N ALC --> alc_sar (SystemVerilog) --> DONE, CODE[6:0]
                                  code, half --> alc_dac
```

The ambient-light cancellation (ALC) finds the DC photocurrent of an encoder
at standstill, with the LED dark, and holds it as a 7-bit code of a current
DAC that draws it from IN. A successive-approximation search in
synthesisable SystemVerilog (rtl/alc_sar.sv) sets one bit a clock period
from the MSB down; a clocked comparator decides at the end of each period on
OUT against IN, the drop across the feedback network, so that the front
end's own offset drops out; during each trial the DAC adds half an LSB, and
the residual after a search stays within its 1 LSB limit at the ambient
currents of the search bench. The logic is the only clocked part of
the front end, and in the benches it runs in Icarus through ngspice's
d_cosim, with its outputs reaching the DAC and the comparator through the
kit's standard cells at transistor level. PD is a static pin, and
transistor switches inside the cells carry out power-down. The bias
reference and IL, the DAC's reference current, stay on through power-down,
so IBIAS must keep flowing. With ALC high the DAC keeps running through
power-down, so a held code holds again as soon as the front end has
started; with ALC low PD stops the DAC, and START must then wait 40 us
after PD falls, as after power-up (datasheet, section 5).

| Pin | Direction | Function |
|---|---|---|
| ALC | in | high enables the cancellation; low (the default) forces the code to 0, turns the DAC's current into its dump, stops the strobe and clears DONE |
| CLK | in | search clock, 1 MHz (0.25 to 1 MHz); a trial a period, the DAC set on its rising edge and the comparator strobed at the end of the period |
| START | in | a pulse of 50 ns or longer, from any clock domain, starts a search; a flop set by START and cleared by its synchronised copy keeps a short pulse |
| RST_N | in | asserts asynchronously, releases on CLK; clears the code and DONE |
| DONE | out | high from the end of a search until the next START, RST_N or ALC low |
| CODE6 to CODE0 | out | the held code, 62.5 nA a step into the DAC |
| GAIN | in | high selects the 25 kOhm range for 0 to 16 uA; low (the default) 100 kOhm; held at 100 kOhm during a search |

| Mode | ALC | Behaviour |
|---|---|---|
| default | low | the front end as specified; the DAC's units run into their dump, the comparator is powered down, and every locked row holds with the blocks attached |
| search | high, START pulsed with the LED dark | seven trials from the MSB, DONE within 11 periods of START, the comparator powered only while a search runs |
| hold | high, DONE high | the DAC draws the held code's current from IN for as long as ALC stays high, through power-down as well |

GAIN high switches in the second range, tia_gain: Rf2 (16 rppd units of
Rf's width) and Cf2 (about 1.05 pF) in parallel with Rf and Cf, behind a
T-switch at the virtual-ground end, FB, where the switch stays at VREF and
carries only the feedback current. The logic passes GAIN on as gain_sw
whenever no search runs, combinationally, so the range moves at once with
CLK stopped or RST_N low, and a held code stays valid in both ranges.

## Results

The table gives the specification's rows as they stand, from
`signoff run signoff/pelora.toml` at commit 76f4ac7. Every bench
that places the front end simulates the drawn core tia_core and the drawn
bias block tia_bias as their extracted netlists (capacitance only), with
the ALC's DAC, comparator and standard cells attached as schematics, since
they are not drawn yet. signoff therefore reports those rows as met on the
schematic. The copy and mirror-loop benches place acm_tail and acm_out
alone as schematics. model_bandwidth compares the Verilog-A model with its
own runs of those transistors. The Status column gives signoff's own
words. The worst value over the corners and samples that each row names is
given. The
schematic column gives the same row with every block as its schematic
(`signoff sim signoff/pelora.toml dc ac loop noise --schematic --samples 0`),
from a run made before the ALC was attached, which carries junction areas
but no wire loads inside the blocks.

| Row | Limit | Worst value | Where | Status | Schematic |
|---|---|---|---|---|---|
| zt_error | at most 0.5 % | 0.31 % | ff_hot | met on the schematic | 0.31 % |
| bandwidth | at least 2 MHz | 2.51 MHz | ss_hot | met on the schematic | 2.50 MHz |
| phase_margin | at least 50 deg | 54.1 deg | ff_hot | met on the schematic | 54.8 deg |
| noise | at most 1.5 nA | 1.02 nA | ff_hot | met on the schematic | 1.02 nA |
| supply_current | at most 400 uA | 270 uA | tt | met on the schematic | |
| copy_tail | sigma at most 3 % | 2.19 % | tt, 40 samples | met on the schematic | |
| copy_out | sigma at most 3 % | 1.68 % | tt, 40 samples | met on the schematic | |
| tail_loop | at least 45 deg | 61.0 deg | ff_cold | met on the schematic | |
| out_loop | at least 45 deg | 62.9 deg | ff_cold | met on the schematic | |
| yield_ss_cold | at least 39 of 40 | 40 of 40 | ss_cold, 40 samples | met on the schematic | |
| function_tt | at most 1 % | 0.17 % | tt | met on the schematic | |
| function | at most 1 % | 0.27 % | ff_hot | met on the schematic | |
| startup | at most 20 us | 1.02 us | ss_hot | met on the schematic | |
| bandwidth_0v9 (stretch) | at least 2 MHz | 3.15 MHz | tt, 0.9 V | met on the schematic (stretch) | 3.14 MHz |
| model_bandwidth | at most 10 % | 1.21 % | ss_hot | met on the schematic | |
| model_wide_noise (own) | at most 10 % | 2.74 % | ff_hot | met on the schematic | |
| model_delay (own) | at most 3 % | 2.61 % | tt | met on the schematic | |
| model_wake (own) | at most 20 % | 2.14 % | ff_hot | met on the schematic | |
| model_low_supply (own) | at most 1 uA | 0.00003 uA | ff_cold | met on the schematic | |
| alc_function_tt | at most 1 LSB | 0.44 LSB | tt | met on the schematic | |
| alc_function | at most 1 LSB | 0.52 LSB | ff_hot | met on the schematic | |
| sar_bench | 0 failures | 0 | Icarus | met | |
| sar_reset | 0 unknown outputs | 0 | Icarus | met | |

The last four rows belong to the ambient-light cancellation. Its search
runs the logic in Icarus, and the residual is 0.44 LSB at tt, 0.42 at
ss_cold, 0.47 at ss_hot, 0.33 at ff_cold and 0.52 at ff_hot. The supply
current includes the 9.15 uA that the idle ALC draws. The logic's rows come
from its testbenches in Icarus alone.

The ALC's own rows are listed in the table below, from the same run.
alc_noise and alc_wake stand in signoff/pending with their figures, so the
run ends in SIGNOFF OPEN with those two rows open.

| Row | Limit | Worst value | Where | Status |
|---|---|---|---|---|
| alc_search_time | at most 11 us | 10.95 us | ss_cold | met on the schematic |
| alc_dnl | at most 0.5 LSB | 0.061 LSB | ff_hot | met on the schematic |
| alc_inl | at most 1 LSB | 0.121 LSB | ff_hot | met on the schematic |
| alc_off_leak | at most 1 nA | 0.012 nA | ff_hot | met on the schematic |
| alc_cmp_offset | sigma at most 0.5 mV | 0.41 mV | tt, 40 samples | met on the schematic |
| alc_kickback | at most 1.5 mV | 0.46 mV | ff_hot | met on the schematic |
| alc_zt_error | at most 0.5 %, 7.9 uA cancelled | 0.31 % | ff_hot | met on the schematic |
| alc_bandwidth | at least 2 MHz, 7.9 uA cancelled | 2.51 MHz | ss_hot | met on the schematic |
| alc_phase_margin | at least 50 deg, 7.9 uA cancelled | 53.8 deg | ff_hot | met on the schematic |
| alc_encoder | at most 1 %, 7.9 uA cancelled | 0.27 % | ff_hot | met on the schematic |
| alc_noise | at most 1.6 nA | 1.985 nA | ff_hot | missed on the schematic, open |
| alc_startup | at most 20 us, code 126 held through PD | 3.07 us | ff_hot | met on the schematic |
| alc_wake | at most 1 LSB, search 2.2 us after PD release | 1.38 LSB | ss_hot | missed on the schematic, open |
| alc_ready_powerup | at most 40 us after power-up | 34.7 us | ff_hot | met on the schematic |
| alc_ready_release | at most 40 us after PD release, ALC low | 36.8 us | ff_hot | met on the schematic |
| alc_idle_supply | at most 10 uA | 9.15 uA | tt | met on the schematic |

The project's own rows hold the mirrors' copy error at 1.0 V, where the
active mirrors matter, and its mean at every corner, so that a mirror stuck
at a rail cannot pass on a small sigma. They come from the same run, on the
schematic mirrors.

| Row | Limit | Worst value | Where | Status |
|---|---|---|---|---|
| copy_tail_low_supply | sigma at most 3 % | 2.18 % | ss_hot, 40 samples | met on the schematic |
| copy_out_low_supply | sigma at most 3 % | 1.69 % | ss_hot, 40 samples | met on the schematic |
| copy_out_zero_low_supply | sigma at most 3 % | 1.69 % | ss_hot, 40 samples | met on the schematic |
| copy_tail_mean | mean within 2 % | 0.64 % | ff_hot, 40 samples | met on the schematic |
| copy_out_mean | mean within 2 % | 0.47 % | ff_hot, 40 samples | met on the schematic |
| copy_out_zero_mean | mean within 2 % | 0.48 % | ff_hot, 40 samples | met on the schematic |

The second gain range (25 kOhm for 0 to 16 uA, GAIN high) has the project's
own rows, listed in the table below from CI's run of
`signoff run signoff/pelora.toml` at commit 9d15de3. Its cell, tia_gain, is
a schematic and is not drawn yet, and the drawn core and bias block are
extracted as for every other row. The range's reference is its own network
at zero current, switch included.

| Row | Limit | Worst value | Where | Status |
|---|---|---|---|---|
| zt_error_low | at most 0.5 % | 0.39 % | ff_hot | met on the schematic |
| lin_low | within 0.5 % | 0.099 % | ss_hot | met on the schematic |
| zt_error_low_mc | at most 0.5 % on every sample | 0.174 % | ss_cold, 40 samples | met on the schematic |
| lin_low_mc | within 0.5 % on every sample | 0.096 % | ss_cold, 40 samples | met on the schematic |
| bandwidth_low | at least 2 MHz | 3.78 MHz | ss_cold | met on the schematic |
| phase_margin_low | at least 50 deg | 56.6 deg | ff_hot | met on the schematic |
| noise_low | at most 2.5 nA | 2.29 nA | ff_hot | met on the schematic |
| function_low | at most 1 % | 0.35 % | ff_hot | met on the schematic |
| gain_switch | at most 1 % 5 us after a GAIN edge | 0 % | every corner | met on the schematic |

In that run the search bench stopped at ss_cold with a time step too small
once tia_gain was attached. The search bench now sets 1 TOhm shunts at every
node (design failures, item 36), and gives 0.421 LSB at ss_cold.

The planted faults are patches in tests/faults/ that signoff applies to a
copy of the project. Each must fail the row that it names, and each does
in the same run.

| Fault | Slip | Caught by |
|---|---|---|
| acm_tail_inputs_swapped | acm_amp's inputs swapped in acm_tail, so the tail loop has positive feedback | copy_tail_mean |
| cf_twice_its_units | Cf drawn at twice its unit's area, which about halves the bandwidth by damping the loop | bandwidth |
| core_rail_without_ties | the second stage's substrate tie strip in the core drawn as bare Metal1, without ties | own LU.b measurement |
| sar_keeps_bit_on_wrong_sense | the search keeps a trial's bit when the comparator says OUT is below IN | sar_bench |
| gain_switch_narrow | S_a and S_b of the second range's T-switch drawn 2 um wide, sized for leakage alone | lin_low |

signoff/pending lists the open rows of the ALC (alc_noise, and alc_wake,
whose first search from code 0 ends one code low at ss_hot with or without
a power-down before it) and what is not built yet: the drawn DAC and
comparator, the logic's OpenROAD flow, the 40-sample runs of the search and
of the DAC, and the layout of the second range's cell. The datasheet,
doc/datasheet.rst, gives every figure with its minimum, typical and maximum
over the corners.

## Drawn blocks

Three cells are drawn by the Magic Tcl scripts in layout/ with the kit's
device generators, and each is signed off alone by its own configuration of
kind analog. The table gives the figures of
`signoff run signoff/tia_core.toml`, `signoff run signoff/tia_bias.toml` and
`signoff run signoff/acm_out.toml`.

| Block | Area | DRC | LVS | Row on the block alone | Worst value | Status |
|---|---|---|---|---|---|---|
| tia_core | 47216 um2 (240.7 um x 196.2 um) | 0 errors | match | core_phase_margin, at least 50 deg | 54.3 deg at ff_hot | met |
| tia_bias | 6182.5 um2 (150.1 um x 41.2 um) | 0 errors | match | bias_sinks, at most 3 % | 1.60 % at ss_hot (IL) | met |
| acm_out, with wire resistance | 11944 um2 (116.5 um x 102.5 um) | 0 errors | match | copy_out_drawn, within 2 % | +0.78 % at ff_hot | met |

tia_core holds ota_miller with both active mirrors and both feedback OTAs,
and tia_fb. The input pair is an ABBA row of 15-finger halves with end
dummies in one n-well tied to the tail, inside a p+ guard ring on a quiet
VSS line, and sits with tia_fb at the core's left edge, so that INN and FB
leave 2.8 um apart on that edge and their join in pelora_tia is a short
jumper. Every pin lies on the cell's edge. The second stage sits 37 um from
the pair and returns its current on its own 5 um Metal2 strap to the VSS
pin, while the substrate tie strips carry no current. Every via on a path
of a stage or mirror current has at least four cuts (2 x 2, or a column of
four on a narrow source strip), and its wires are 1 um or wider. acm_tail's
drain strap keeps three cuts on each of its three strips, for 20 uA. The
first-stage load has a dummy at each side. Each acm_amp has its pair and its
PMOS loads in common-centroid rows with dummies, each mirror's R1 and R2
units are interleaved in one row with a dummy at each end, and Rf is one row
of sixteen units with end dummies. Each mirror's amplifier senses R2 at the
middle of its RB bus on a wire that carries no current (a Kelvin tap), and
the mirrored current leaves the bus on a separate wide path. Cc, Cf and the
pass-gate capacitors sit over field with their bottom plates on OUT and VDD.

![tia_core](doc/tia_core.png)

tia_bias holds the reference and its four sinks (IT, IO, IA and IL, the
DAC's reference) in two matched rows (the bottom devices, and the cascodes
above them) with dummies at both ends, the switches that open IT, IO and
IA in power-down between the two rows, and its resistor row with end
dummies inside a substrate ring.

![tia_bias](doc/tia_bias.png)

Metal fill is kept off the input pair, the INN and FB wiring, Rf, Cf, Cc and
every resistor row and capacitor array by the kit's fill blocker (160/0),
which its metal filler honours for every metal and which the extraction does
not read. Active and poly fill are blocked in the gaps of the resistor rows
of the mirrors and the bias block. The pictures are generated by
scripts/layout_png.py from the GDS of `make layout`.

The extracted netlist of tia_core was read once for the wiring capacitance
of the nets that set the loop's poles, each net's capacitors to ground and
to other nets summed. INN has 32 fF, FB 12 fF, the first-stage output 58 fF,
OUT 103 fF and the tail 132 fF, and tia_core.wiring_fF is 2168 fF in all.

The project's own measurement of LU.b and of the wide-line spacing
(scripts/layout_rules.py, `make rules`) finds no violation on tia_core and
tia_bias. Its known-answer tests run as `make rules-test`. The planted
layout fault core_rail_without_ties is caught by it.

The crossings run (`make crossings`, outside CI) holds the shortest benches
at seven crossings of process, supply, temperature and passives with the
extracted core and bias block, and doc/crossings.rst records every figure.
Every row is met there, the phase margin at 53.8 deg (ff at 1.0 V and 105 C)
and bias_sinks at 0.60 % (ff with wcs passives at 1.32 V and 105 C) at worst.

## Behavioural model

model/pelora_tia.va is a Verilog-A model of the front end for OpenVAF, with
the ports of pelora_tia. It holds IN at VREF and gives OUT through the
transimpedance, two poles and an all-pass for the delay of the poles above
the band, clipped softly between a low level and a headroom below VDD. It
has a white input noise current and an input noise voltage at IN, the
supply current with its rise over VDD, a wake-up state after power-down,
and releases IN while off. The model bench (`model` in signoff/pelora.toml,
run by model/fit.tcl) fits its parameters at each corner from its own
transistor runs on the extracted core and bias block, compiles it with
openvaf and runs it through the same decks. Its bandwidth is within 1.21 %
of the transistors at every corner (row model_bandwidth), its output noise
from 1 kHz to 100 MHz within 2.8 % (model_wide_noise), its step delay
within 2.7 % (model_delay), its wake-up after PD within 2.2 %
(model_wake) and its supply current at 0.5 V within 1 uA
(model_low_supply). The model holds for the 2 pF photodiode and 5 pF load
of the testbenches alone. The fitted parameters of every corner are listed
in the datasheet.

Records too long for CI are written by `make records` and kept in
doc/records/. The DC transfer from 0 to 6 uA in 10 nA steps runs on the
transistors at all five corners, with the fitted model beside them. The
2000 edges of the encoder pattern with seeded input noise run on the fitted
model at tt and ss_hot, with one edge checked against the transistors.

## Use

`make` netlists the schematics and runs the front end at typical through
the dc, ac and encoder testbenches. `make layout` draws every drawn cell in
build/layout and writes the GDS that signoff reads (with EXTBlock over the
rppd bodies). `make check` builds everything, runs the own tests of the
testbenches' measurements (`tclsh tests/run.tcl`), of the model fit
(`tclsh tests/model_test.tcl`), of the records (`tclsh
tests/records_test.tcl`), of the operating record (`tclsh
tests/operating_test.tcl`), of the search logic's testbench script (`bash
tests/sar/cases.sh`) and of the rule measurement, parses every document
of doc/ with docutils and fails on any warning (`make docs`), runs `signoff run` on
each configuration in signoff/ (pelora, tia_core, tia_bias and acm_out) and
the rule measurement on tia_core and tia_bias, and prints signoff/pending.
The release bars (`signoff run --release`) cannot pass while
signoff/pending holds a row, so `make check` runs them only when the list
is empty and otherwise prints that it skipped them and why. CI runs
`bash .ci/run`, which installs what is missing and calls `make check`. On a
clean clone it ends with the open rows of signoff/pending, the first of
which reads:

```
signoff/pending:
pelora:spec:alc_noise        1.93 nA at ss_hot to 1.985 nA at ff_hot against 1.6 nA after three recorded attempts (design failures, item 27): the DAC's units at gm/ID near 7 /V and its mirrored reference; source-degenerated upper bits come next
```

Outside CI, `make records` writes the long records, `make operating` the
operating figures of the front end at the five corners, `make plots` the
datasheet plots (with matplotlib from PyPI in build/venv) and
`make crossings` the crossings report.

The project needs these tools on PATH: xschem, ngspice (with d_cosim),
Magic, OpenVAF (openvaf), Icarus Verilog (iverilog and vvp), tclsh with
tcllib, GNU make, patch, Python with KLayout's module (klayout) and docutils, and `signoff`, the sign-off command of this machine. The IHP
SG13G2 PDK must be in $PDK_ROOT (default /opt/pdk). Only SIGNOFF PASS, the
last line of `signoff run`, is signed off.

## Repository

The folders follow the flow from schematic to sign-off.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and their symbols |
| spice/ | pelora_tia.spice, the hand-written top |
| rtl/ | alc_sar.sv, the ALC's search logic in SystemVerilog |
| layout/ | Magic Tcl scripts of the drawn cells |
| bench/ | ngspice testbenches and their shared fixtures |
| model/ | the Verilog-A model, the model bench and its decks |
| records/ | the long records on the model, their decks and script |
| scripts/ | the EXTBlock step, the rule measurement, the layout pictures, the datasheet plots, the search logic's testbench script and the document check |
| signoff/ | pelora.toml, tia_core.toml, tia_bias.toml, acm_out.toml, the locked limits and the pending list |
| crossings/ | the crossings configuration and its report script |
| tests/ | own tests of the measurements, their cases, the search logic's testbenches (tests/sar) and the planted faults |
| doc/ | datasheet and its plots, records, design review, design failures, crossings |
