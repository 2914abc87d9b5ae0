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
       +--------------+------------------+
       |              |                  |
   tia_bias      acm_tail 1:20      acm_out 1:150
 IBIAS, PD       20 uA |            150 uA |
 IT IO IA, PDB         v                   v
               PMOS pair -------> Miller stage ----+----> OUT, 5 pF
 VREF 0.3 V --> INP    INN                         |
                        ^                          |
                        +---- FB --- Rf || Cf -----+
                        |
                  IN, photodiode 2 pF
```

The front end has no clocked or synthesised logic. PD is a static pin, and
transistor switches inside the cells carry out power-down, so there is no
logic testbench and no digital flow.

## Results

The table gives the specification's rows as they stand, from
`signoff run signoff/pelora.toml`. Every bench that places the front end
simulates the drawn core as its extracted netlist (capacitance only), with
tia_bias as a schematic, because the specification leaves the bias block
undrawn. signoff therefore reports these rows as met on the schematic. The
copy and mirror-loop benches place acm_tail and acm_out alone, as
schematics. The worst value over the corners and samples that each row names
is given. Beside each row that the specification judges on the extracted
layout, the schematic column gives the same row with the schematic core
(`signoff sim signoff/pelora.toml dc ac loop noise --schematic --samples 0`),
which carries junction areas but no wire loads inside the core.

| Row | Limit | Worst value | Where | View | Schematic |
|---|---|---|---|---|---|
| zt_error | at most 0.5 % | 0.30 % | ff_hot | extracted core | 0.30 % |
| bandwidth | at least 2 MHz | 2.52 MHz | ss_hot | extracted core | 2.51 MHz |
| phase_margin | at least 50 deg | 55.3 deg | ff_hot | extracted core | 55.7 deg |
| noise | at most 1.5 nA | 1.02 nA | ff_hot | extracted core | 1.02 nA |
| supply_current | at most 400 uA | 264 uA | tt | extracted core | |
| copy_tail | sigma at most 3 % | 2.07 % | tt, 40 samples | schematic | |
| copy_out | sigma at most 3 % | 1.97 % | tt, 40 samples | schematic | |
| tail_loop | at least 45 deg | 61.0 deg | ff_cold | schematic | |
| out_loop | at least 45 deg | 62.9 deg | ff_cold | schematic | |
| yield_ss_cold | at least 39 of 40 | 40 of 40 | ss_cold, 40 samples | extracted core | |
| function_tt | at most 1 % | 0.17 % | tt | extracted core | |
| function | at most 1 % | 0.26 % | ff_hot | extracted core | |
| startup | at most 20 us | 1.36 us | ss_cold | extracted core | |
| bandwidth_0v9 (stretch) | at least 2 MHz | 3.15 MHz | tt, 0.9 V | extracted core | 3.14 MHz |
| model_bandwidth | at most 10 % | 1.26 % | ss_hot | model against extracted core | |

The project's own rows hold the mirrors' copy error at 1.0 V, where the
active mirrors matter, and its mean at every corner, so that a mirror stuck
at a rail cannot pass on a small sigma. They come from the same run.

| Row | Limit | Worst value | Where | View |
|---|---|---|---|---|
| copy_tail_low_supply | sigma at most 3 % | 2.08 % | ss_hot, 40 samples | schematic |
| copy_out_low_supply | sigma at most 3 % | 1.98 % | ss_hot, 40 samples | schematic |
| copy_out_zero_low_supply | sigma at most 3 % | 1.98 % | ss_hot, 40 samples | schematic |
| copy_tail_mean | mean within 2 % | 0.92 % | ff_hot, 40 samples | schematic |
| copy_out_mean | mean within 2 % | 0.97 % | ff_hot, 40 samples | schematic |
| copy_out_zero_mean | mean within 2 % | 0.98 % | ff_hot, 40 samples | schematic |

The planted faults are patches in tests/faults/ that signoff applies to a
copy of the project. Each must fail the row that it names, and each does
in the same run.

| Fault | Slip | Caught by |
|---|---|---|
| acm_tail_inputs_swapped | acm_amp's inputs swapped in acm_tail, so the tail loop has positive feedback | copy_tail_mean |
| cf_twice_its_units | Cf drawn at twice its unit's area, which halves the bandwidth and moves the model's f0 | bandwidth |
| core_rail_without_ties | the NMOS row's substrate rail of the core drawn without ties | own LU.b measurement |

Nothing stands in signoff/pending. The datasheet, doc/datasheet.rst, gives
every figure with its minimum, typical and maximum over the corners.

## Drawn core

tia_core (ota_miller with both active mirrors and both feedback OTAs, and
tia_fb) is drawn by the Magic Tcl scripts in layout/ with the kit's device
generators. The input pair is an ABBA row of 15-finger halves with end
dummies in one n-well tied to the tail. Each acm_amp has its pair and its
PMOS loads in common-centroid rows with dummies, each mirror's R1 and R2
units are interleaved in one row with a dummy at each end, and Rf is one row
of sixteen units with end dummies. Cc, Cf and the pass-gate capacitors sit
over field with their bottom plates on OUT and VDD. Every NMOS row has a
substrate tie strip beside it.

![tia_core](doc/tia_core.png)

The picture is generated by scripts/layout_png.py from the GDS of
`make layout`. `signoff run signoff/tia_core.toml` gives the figures below.

| Figure | Value | View |
|---|---|---|
| DRC (kit's KLayout deck) | 0 errors | layout |
| LVS against build/xschem/tia_core.spice | match | layout |
| core_phase_margin, at least 50 deg | 54.3 deg at ff_hot (54.8 deg on the schematic) | extracted |
| tia_core.area_um2 | 47308 um2 (240.7 um x 196.5 um) | layout |
| tia_core.wiring_fF | 2101 fF | extracted |

The extracted netlist was read once for the wiring capacitance of the nets
that set the loop's poles, each net's capacitors to ground and to other nets
summed. INN has 30 fF, FB 8.5 fF, the first-stage output 53 fF, OUT 90 fF
and the tail 133 fF.

The project's own measurement of LU.b and of the wide-line spacing
(scripts/layout_rules.py, `make rules`) finds no violation on the drawn core.
Its known-answer tests run as `make rules-test`. The planted layout fault
core_rail_without_ties, which draws the NMOS row's substrate rail without
ties, is caught by it.

The crossings run (`make crossings`, outside CI) holds the shortest benches
at seven crossings of process, supply, temperature and passives with the
extracted core, and doc/crossings.rst records every figure. Every row is met
there.

## Behavioural model

model/pelora_tia.va is a Verilog-A model of the front end for OpenVAF, with
the ports of pelora_tia. It holds IN at VREF and gives OUT through the
transimpedance and two poles, clipped softly between a low level and a
headroom below VDD, with white input noise current, the supply current and
power-down. The model bench (`model` in signoff/pelora.toml, run by
model/fit.tcl) fits its parameters at each corner from its own transistor
runs on the extracted core, compiles it with openvaf and runs it through
the same decks. Its bandwidth is within 1.26 % of the transistors at every
corner (row model_bandwidth), its integrated noise within 0.08 % and its
clip levels within 0.1 mV. Its step runs 7 % to 9 % early, because the
poles above the bandwidth are not modelled. The fitted parameters of every
corner are listed in the datasheet.

Records too long for CI run on the fitted model with `make records`: the
DC transfer from 0 to 6 uA in 10 nA steps and 2000 edges of the encoder
pattern with seeded input noise, each at tt and ss_hot with one point
checked against the transistors. They are kept in doc/records/.

## Use

`make` netlists the schematics and runs the front end at typical through
the dc, ac and encoder testbenches. `make layout` draws the core in
build/layout. `make check` builds everything, runs the own tests of the
testbenches' measurements (`tclsh tests/run.tcl`), of the model fit
(`tclsh tests/model_test.tcl`), of the records (`tclsh
tests/records_test.tcl`) and of the rule measurement, runs `signoff run`
and then `signoff run --release` on each configuration in signoff/ and the
rule measurement on the drawn core, and prints signoff/pending. CI runs
`bash .ci/run`, which installs what is missing and calls `make check`. On a
clean clone its last line reads:

```
signoff/pending: no open rows
```

Outside CI, `make records` writes the long records, `make plots` the
datasheet plots (with matplotlib from PyPI in build/venv) and
`make crossings` the crossings report.

The project needs these tools on PATH: xschem, ngspice, Magic, OpenVAF
(openvaf), tclsh with tcllib, GNU make, patch, Python with KLayout's module
(klayout), and `signoff`, the sign-off command of this machine. The IHP
SG13G2 PDK must be in $PDK_ROOT (default /opt/pdk). Only SIGNOFF PASS, the
last line of `signoff run`, is signed off.

## Repository

The folders follow the flow from schematic to sign-off.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and their symbols |
| spice/ | pelora_tia.spice, the hand-written top |
| layout/ | Magic Tcl scripts of the drawn cells |
| bench/ | ngspice testbenches and their shared fixtures |
| model/ | the Verilog-A model, the model bench and its decks |
| records/ | the long records on the model, their decks and script |
| scripts/ | the EXTBlock step, the rule measurement, the layout picture and the datasheet plots |
| signoff/ | pelora.toml, tia_core.toml, the locked limits and the pending list |
| crossings/ | the crossings configuration and its report script |
| tests/ | own tests of the measurements, their cases, and the planted faults |
| doc/ | datasheet and its plots, records, design review, design failures, crossings |
