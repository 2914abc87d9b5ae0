================================================================================
failures.rst  Design failures and their fixes
================================================================================

Each entry names the cell, the run that showed the failure, its cause and the
fix. Figures are from the schematic.

1. Systematic offset of the feedback OTA
----------------------------------------

The first acm_amp was a plain symmetrical OTA with a two-transistor NMOS
output mirror. An operating-point sweep of OUT from 0.2 V to 0.9 V with both
inputs at VDD - 0.12 V showed an output current imbalance of up to 1.2 uA,
or 5 to 7 mV of input offset, about 5% of copy error. The cause is the kit
NMOS, whose drain current rises by 12% to 30% per 0.25 V of drain voltage
even at L = 2 um to 4 um, while the mirror's diode sits at VGS and the pass
gate anywhere from 0.3 V to 0.9 V. The NMOS mirror became a self-biased
cascode (8 kOhm in the diode branch) and the two PMOS output mirrors got
cascodes biased from a strong-inversion PMOS diode. The offset is now within
0.5 mV for OUT between 0.3 V and 0.7 V at every corner.

2. Copy error sigma close to its limit
--------------------------------------

With 5 uA a side and a 16 um2 input pair, the copy bench gave a sigma of
2.34% (tail) and 2.19% (second stage) over 40 samples at tt, against 3%. The
OTA's offset was 2.8 mV sigma, above the 2 mV of the budget, because short
NMOS match worse than the per-device coefficient suggests. The OTA now runs
at 10 uA a side with every matched device twice the area, at the same
current density, so headroom is unchanged. The sigma fell to 1.97% and
1.94% (OTA offset 2.3 mV).

3. Two labels on one net
------------------------

ota_miller first carried both IA and a local name on the bias diode's drain,
and xschem exited with status 10 while still writing a netlist. The net
carries the port name alone, and the Makefile now fails on any xschem error.

4. Mirror loops short of phase margin
-------------------------------------

The acm_loop bench gave 31 to 39 degrees on the tail mirror and 39 to 50
degrees on the second-stage mirror with 0.6 pF from each pass gate to VDD,
with crossovers of 16 MHz to 39 MHz. The feedback OTA's Gm doubled when its
current did (entry 2), and its own mirror poles near 30 MHz then sat below
the crossover. The pass-gate capacitor is now 45 um x 45 um (3.0 pF), which
puts the crossover near 8 MHz at tt and leaves at least 60.9 degrees at
every corner.

5. Supply current at the reserve
--------------------------------

The supply bench first gave 300 uA at tt against the plan's 215 uA. The
feedback OTAs' tails ran at 27 uA instead of 20 uA, because the kit NMOS
gains about a third in current between the bias diode's 0.3 V and the
tail's 0.5 V of drain voltage, and the bias sinks gave 1.09 uA instead of
1 uA through the short cascodes' DIBL. The tail now uses sixteen diode units
instead of twenty, and the sinks' cascodes are 2 um long. The supply current
is 264 uA at tt, and each sink gives 1.02 uA.

6. Capacitors larger than the generator draws
---------------------------------------------

The schematics carried Cc as one 39 um x 39 um cap_cmim and each pass-gate
capacitor as one 45 um x 45 um unit, but the kit's generator draws a
cap_cmim at most 30 um on a side. Cc became four 19.5 um units and each
pass-gate capacitor four 22.5 um units, with the same area, so the
schematic and the layout hold the same devices for LVS. The plates were
turned at the same time, so that every bottom plate (Metal5) sits on the
low-impedance node: OUT for Cc and Cf, VDD for the pass-gate capacitors.

7. Child cells rewritten at half scale
--------------------------------------

The first acm_out run wrote acm_amp's device cells with `writeall` before
Magic had read them from disk. They lost their `magscale 1 2` line, so
their coordinates were halved, and the next cell that placed acm_amp read
a 0.12 um gate (Gat.a in DRC and an L mismatch in LVS). Every placed cell
is now expanded at once, which reads the whole tree before anything is
written.

8. Rows placed over each other in acm_amp
-----------------------------------------

One loop variable of acm_amp.tcl held both a row position and the input
wiring's column, so the PMOS cascode row was drawn over the input pair's
dummy. DRC gave Cnt.j, CntB and Gat.b errors and LVS shorted INP to VSS.
Each row's position now has a variable of its own.

9. Open nets at notched track ends
----------------------------------

The first LVS of the whole core left acm_tail's pass gate apart from its
drive, and the core's PD switches apart from the PD port. The gtail track
started 0.05 um short of the via stack that fed it, which DRC reported as
a Metal4 notch, and the PD column was stacked at a coordinate that had
since been given to the channel track. The track now runs over the stack,
and the column names its end points directly.

10. Wide-line spacing not flagged by the kit's deck
---------------------------------------------------

The kit's KLayout deck, run on the own rule cases, flagged none of the
known wide-line spacing violations (Metal1 lines 0.21 um apart, Metal3
lines 0.5 um apart past 10 um), while its LU.b fired. The same check in
KLayout's Python module, which compares a line with its own wide part,
finds no pair with shielding on, because the wide part's edges lie on the
line's own edges. That is the likely cause in the deck too, which was not
traced further. The own measurement runs the check unshielded, and
known-answer cases hold it.

11. Integrated noise of a flat density
--------------------------------------

The first fit of the model's white noise divided the transistors' excess
mean square by the 2 MHz band, and the model then read 2 % to 4 % noisier
than the transistors in the same deck. ngspice's integrated input noise is
not the plain integral of a flat density where the gain falls inside the
band (a 100 kOhm resistor with 1 pF reads 0.6 % high). The fit now runs
the model once without its own noise and once with a first guess, and
scales the density from the two, so the same integration serves both.

12. Uniform noise samples in the encoder record
-----------------------------------------------

The seeded input noise of the encoder record came out with a standard
deviation of 0.58 of the intended one, because trrandom type 1 is uniform.
The record uses type 2, which is gaussian, and its OUT noise then matches
the model's density and noise bandwidth.

13. Record seed ignored
-----------------------

ngspice keeps the first `.option seed` that it reads and only warns about
later ones, so the corner header's seed overrode the record's own, and
`set rndseed` had no effect either. The record's fixture now sets its seed
ahead of the header, and the record script checks the seed that the run
reports.

14. Warnings taken as failures
------------------------------

The first DC record at ss_hot stopped on a singular-matrix warning at an
extracted rppd body net, although gmin stepping had converged. The record
script now fails on error, fatal, aborted and time-step lines, a non-zero
exit and incomplete data, and says whether a run fell back to a transient
operating point.

15. Bias reference starved at ff_hot
------------------------------------

tia_bias alone in bench/bias.sp, with each sink held at its in-circuit
voltage, gave sinks 7.97 % above the IBIAS current at ff_hot (1.48 % at tt).
In the self-biased cascode the two reference devices share VGS of the bottom
device, VDS(M1) + VDS(M2) = VGS(M2). The 8 um / 4 um bottom devices ran in
weak inversion with VGS(M2) near 0.13 V at ff_hot, so M2 sat at 105 mV and
lost current against the sinks' bottom devices at 162 mV. The bottom devices
became 2 um / 16 um in strong inversion, which lifts VGS(M2) to 0.37 V and
every bottom VDS at least 70 mV above its VDSAT. The worst sink is now
0.49 % at ff_hot on the extracted block. The reference cascode M1 still runs
linear at ff_hot, which the sinks do not see.

16. Floating resistor dummies
-----------------------------

The first drawn tia_bias shorted each dummy rppd over its body with Metal2
and left it there. Extraction made each dummy a net with no DC path, and the
bias bench's operating point fell back to a transient one. Each dummy is now
tied to the substrate ring.

17. Fill blockage dropped without a message
-------------------------------------------

The first no-fill shapes of tia_bias, acm_out and tia_core never reached the
GDS. The kit's Magic start-up locks the blockage types, every generator call
locks them again, and Magic then discards their paint without a word. The
layout scripts unlock each type just before they paint it, and the GDS is
checked for the layers.

18. Active and poly blockage over devices
-----------------------------------------

obsactive and obspoly painted over the resistor rows and the bias devices
left one rppd of three in acm_out's LVS, split gates in tia_bias, and in
tia_core removed the guard ring's diffusion (LU.a and Cnt.c) and opened Rf
(the dc bench read 1e9 kOhm). Extraction reads the flattened GDS, where
these types replace the devices' own diffusion and poly. They are now drawn
only in the gaps between the units inside each row's ring, and cleared over
every device.

19. Metal blockage read as a shield
-----------------------------------

With the kit's per-layer metal blockage (x/23) drawn over the input pair,
Rf, Cc and the INN and FB wiring, tia_core still passed DRC and LVS, but its
extracted INN fell from 31.7 fF to 10.8 fF and FB from 12.3 fF to 1.2 fF,
and the phase margin read optimistic. Magic's extraction takes these types
as shields. Metal fill is now blocked by Magic's fillblock type, written as
160/0, which the kit's metal filler keeps every fill out of and which the
extraction does not read; the extracted capacitance at INN, FB, OUT and INP
is the same to 0.01 fF with and without it.

20. Two spacing slips in the redrawn core
-----------------------------------------

The redrawn tia_core failed the kit's DRC twice: a 0.005 um Metal2 sliver
where a wire end met M3's gate pad (M2.b), and the nulling resistor's
TopMetal1 wire 0.7 um from a Cc top plate (TM1.b, 1.64 um). The wire end was
aligned with the pad, and the TopMetal1 wire lands on C1A's side again.

21. Logic vectors listed from the wrong end
-------------------------------------------

The first d_cosim instance of the search logic listed its input vector from
CLK to CMP and its output vector from CODE0 up. A transient of the logic
alone, with the comparator's input held low and one START, gave no search
and CODE0 high from the start. d_cosim hands a vector to the logic from its
most significant bit down, so the logic took CMP as its clock, RST_N as its
gain input and GAIN_SW as CODE0. The instance now lists both vectors from
their MSB down, as rtl/alc_sar_cosim.sv declares them, and the same
transient gives the trial codes and DONE in order.

22. Search that settled half an LSB high
----------------------------------------

The search first set the bit under test with the half unit on, so a trial
compared the ambient current with its code plus half an LSB. A kept code
then lay half an LSB to one and a half LSB below the ambient current, and
with a DNL of half an LSB the residual could reach two LSB against one. A
trial now sets the bits below the bit under test and clears the bit itself,
so with the half unit the DAC stands half an LSB below the trial code and
the search ends on the nearest code. The logic's self-checking bench takes
its expected codes as the nearest code, ties either way.

23. Gate leakage that took the DAC's full scale below the ambient range
-----------------------------------------------------------------------

The first DAC mirrored its 16-unit reference diode into 127.5 units of the
same size and gave 61.95 nA a step at tt and 60.98 nA at ff_hot, a full
scale of 7.74 uA against the 7.9 uA of the ambient row. A series source in
the diode's branch read 0.992 uA of the 1 uA at tt and 0.977 uA at ff_hot.
The rest is tunnelling current of the 2860 um2 of PMOS gate on the diode
node, which the diode no longer carries, and it did not move with the
cascode's size. The reference units are now 41 um long against the units'
40 um, which puts the step 2.5 % high before the leakage and 0.7 % to 2 %
high after it (63.5 nA at tt).

24. DAC units too long for the IL sink at ss_hot
------------------------------------------------

Units of 0.5 um by 60 um (gm/ID near 6 /V) cut the DAC's own noise at full
scale from 1.61 nA to 1.41 nA at tt, but the diode then stood 0.80 V below
VDD at ss_hot, and the bias block's IL, held at 0.20 V to 0.24 V, lost 4.2 %
against the bias bench's 3 % row. The units are 40 um long, which leaves IL
at 0.29 V and 1.7 % at ss_hot, and the DAC's noise row stays open (item 27).

25. A narrow cascode a bit
--------------------------

One cascode a bit at W/L = 1/8 of a unit's, meant to take the on bits'
drain capacitance off IN, gave a DNL of 0.43 LSB against 0.0003 and a
compliance of 0.44 V against 0.57 V at tt, and did not move the bandwidth
with 7.9 uA cancelled. Each bit keeps a cascode of W/L = 1 a unit.

26. Comparator that loaded IN while a code was held
---------------------------------------------------

With the comparator powered whenever ALC was high, the bandwidth with 7.9 uA
cancelled read 3.15 MHz dark and 2.62 MHz at 4 uA (tt), against 2.98 MHz at
both with the comparator off. At 4 uA OUT stands 0.4 V above IN, the whole
tail current runs in the IN-side device of the preamplifier, and its load
puts that device in the linear region, where its gate capacitance at IN is
no longer carried by the tail node. HALF, high only during a search, now
powers the comparator, and the bandwidth with a code held is 2.98 MHz.

27. DAC noise at full scale
---------------------------

The added input noise with 7.94 uA cancelled is 1.98 nA at tt against
1.6 nA (.noise, 1 kHz to 2 MHz, schematic DAC and comparator, extracted core
and bias block). The DAC alone with a noiseless reference gives 1.61 nA:
its white floor of 1.0 pA/rtHz is the units' channel noise at gm/ID near
7 /V, and the rest is the reference and IL noise, mirrored 7.9 times and
rolled off by the gate line's own pole near 30 kHz. Three attempts were run:
units 60 um long (1.41 nA for the DAC alone, but item 24), 20 pF and 60 pF
more on the gate line (1.84 nA and 1.80 nA in the front end), and the 40 um
units as built (1.98 nA). A MOS current source needs about 0.25 V of
headroom beyond its threshold for 0.75 pA/rtHz at 7.94 uA, and the IL sink
leaves the diode no more than 0.71 V at 1.0 V. Source degeneration of the
upper three bits (25 kOhm to 100 kOhm of rhigh, 0.2 V), with the lower bits
on their own reference fed through an NMOS mirror, is the next step.

28. Comparator latch that started metastable
--------------------------------------------

The comparator bench's first decision at ff_hot was wrong: the operating
point left Q and QB both at 0.63 V, the middle of the NOR latch, and the
first strobe resolved it the wrong way. PD now clears Q through a
three-input NOR, so the latch leaves power-down in a known state, and the
bench holds PD high for its first 0.3 us.

29. Comparator offset three times its budget
--------------------------------------------

The comparator's input offset had a sigma of 1.75 mV over 40 mismatch
samples at tt against 0.5 mV (`signoff sim signoff/pelora.toml alc_cmp
--corner tt`, schematic). Hand runs with one part's mismatch turned off
found the preamplifier's gain at 4.0, not the 6 of its note, and the latch's
own offset near 4.9 mV, which referred 1.23 mV to the input. The
preamplifier alone gave 0.59 mV, 0.55 mV of it from the 32 um2 pair, so
more gain alone could not meet the row. The pair is now 120 um2 a device,
the first-stage loads a 2 um rhigh strip, and a second PMOS stage brings
the gain to 26.7. The sigma is 0.41 mV over 40 samples, with 6.2 uA while
the comparator runs. Two to five of 40 samples also stopped with a time step
too small when the latch fired, under gear integration and whatever the
step, and the bench now integrates by the trapezoidal rule.

30. Comparator pair that loaded IN in power-down
------------------------------------------------

With the 120 um2 pair wired to IN, the bandwidth at ss_hot fell from
2.39 MHz to 1.94 MHz against 2 MHz with the comparator powered down. Its
tail off, the pair still holds a channel under the 0.3 V gate, so its
whole gate capacitance sat on IN in the default mode, where the old pair's
smaller share had gone unnoticed. An NMOS switch of 1 um by 0.5 um now
joins each input to its gate only while the comparator is powered, and the
bandwidth at ss_hot is 2.51 MHz.

31. Comparator gates left floating in power-down
------------------------------------------------

With the input switches open, the pair's gates had no DC path, and the
whole run of the front end at ss_cold lost its operating point (the DC
transimpedance with 7.9 uA cancelled read 8.1 %, the encoder figure and the
rf_kohm reference were garbage, and 13 of 40 yield samples stopped). A
clamp to VSS fixed the operating point but drew 13 nA out of IN through the
off switch at ff_hot, 1.2 mV at OUT. A PMOS clamp now pulls both gates to
VDD in power-down, so the off switch's gate stands 0.3 V below IN and OUT
at 0 uA is back at 299.12 mV at ff_hot.

32. Supply sweep of the model bench that stalled at -40 C
---------------------------------------------------------

The first sweep of VDD ran up from 0 V. At ss_cold every point below about
0.3 V had a singular matrix, because the bias chain is fully off at -40 C,
and each went through gmin and source stepping to ngspice's transient
fallback, so the sweep had not ended after several minutes. A sweep down
to 0.2 V avoided that but missed ff_hot, which still works at 0.2 V. The
sweep now runs down from 1.0 V to 0.1 V with a 1 TOhm shunt at every node,
which changes the supply current by picoamperes and ends in 26 s at
ss_cold.

33. Encoder record that stopped on the repaired model
-----------------------------------------------------

With the model's en added to the seeded noise, the encoder record stopped
with a time step too small at OUT. Two trrandom sources that step at the
same instants stopped it at 20 ns even with both sigmas at zero, and once
they were offset by 5 ns, the current spikes of en's bare 0.1 ns steps
through 2 pF stopped it at 1.6 ms. en is now smoothed by 5 ns before it
reaches IN, its samples fall 5 ns after the current noise's, and the tt
record runs through its 2000 edges.

34. Powered-down operating point at ss_cold
-------------------------------------------

The start-up bench found its powered-down operating point at ss_cold only
through ngspice's transient fallback. A .nodeset on IN and OUT, on groups
of nodes, and on every node at the DC solution to six digits left the
fallback in place, because the last Newton solve of gmin stepping needs
more than the default 100 iterations there. The bench and the model's PD
release deck set itl1 to 2000, and the point is found directly (settling
1.69 us, against 1.70 us through the fallback).

35. Model tables of the datasheet lost to an edit
-------------------------------------------------

An edit that added the model's new fits to section 9 of the datasheet put
the paragraph on the model's agreement between the fit table's directive
and its rows, and left the two tables of agreement with their directives
but no rows. The source still read well, but docutils rendered no fit table
and no agreement table. The crossings record had a widths list one column
short, and a title of the failures list an underline one character short.
The tables are rebuilt from the front-end run at commit 35e8db0, the
crossings generator takes its widths from its rows, and `make test` now
parses every document with docutils and fails on any warning
(scripts/doc_check.py, with its own cases).

36. Search at ss_cold stopped once tia_gain was attached
--------------------------------------------------------

With the second range's cell attached and off, the search bench at ss_cold
stopped at 28.5 us, on a clock edge of the first search, with a time step
too small at IBIAS, under gear and under the trapezoidal rule alike. The
same deck without tia_gain ran through, and the operating point had warned
of a singular matrix at a node of the Rf2 chain, which hangs from OUT with
its far end behind the open switch. The search bench now sets rshunt to
1 TOhm, which moves no current by more than a few pA, and the search at
ss_cold ends with a residual of 0.421 LSB (0.420 LSB without tia_gain).

37. Wake from power-down with a code held
-----------------------------------------

PD pulled the DAC's gate line, about 20 pF of PMOS gate, to VDD, and after
the release only the 1 uA of IL brought it back. With code 126 held over
7.9 uA of ambient, OUT came within 4 mV of its final value 29.1 us (tt) to
32.0 us (ss_hot) after the release, against 20 us, and a search started
2.2 us after the release ended on code 120 at 4.05 uA of ambient, with OUT
at its low rail (47 LSB at tt). No bench had released PD with a code held.
Three repairs were run on the schematic. With IL kept on through power-down
and the DAC's units cut off at their drains, the units' channels returned
from the linear region at the release and kicked the gate line by 0.13 V
(tt), and OUT took 17.2 us to 20.9 us. With the DAC also running while ALC
is high, IT, IO and IA, then opened at their drains, swung by up to 1 V at
the release, which lifted IBIAS by 0.3 V and b by 0.1 V through the
cascodes' gates and left 10.5 us to 13.4 us. tia_bias now keeps its
reference and IL on in power-down and opens IT, IO and IA under their
cascodes, and with ALC high the DAC keeps running through power-down, so
OUT settles in 0.63 us (ff_cold) to 3.07 us (ff_hot) with the code held
(extracted core and bias block). With ALC low, PD still pulls the gate line to VDD: units cut off at
their drains kicked the line on both edges of PD (by 93 mV at PD's rise at
ff_hot) and went on leaking through the forward-biased junctions of the
dump, which held it at 0.26 V, so the wait after a release depended on how
long PD had lasted.

38. Powered-down point of the start-up bench with a code held
-------------------------------------------------------------

With code 126 held, the start-up bench at ss_cold found its powered-down
operating point only by ngspice's transient fallback, even with itl1 at
2000, and the fallback's 10 us left the DAC's gate line 51 mV from rest and
still 13 mV away at the release 5 us later. The bench gave 10.2 us, while a
transient with PD held high put the line within 0.2 mV of rest after 20 us.
More Newton steps, gmin steps or source steps did not find the point, and a
fallback run for 60 us (ngspice's optran) found it but lost the default
mode's point at ss_cold. The bench now holds PD high for 35 us before the
release and steps at up to 50 ns, and gives 0.89 us at ss_cold with the
code held.

39. Wake-up of the model fitted on its half-way time
----------------------------------------------------

With the bias reference left on through power-down, the transistors wake
in 0.6 us to 0.9 us, half-way after 0.16 us to 0.35 us and then with a
tail that the model's poles do not have. The model, fitted to the
transistors' half-way time, settled 26 % early (model_wake, limit 20 %).
The fit now takes up to four secant steps on twake until the model's own
settling time is within 0.2 % of the transistors', and model_wake reads
at most 2.14 % (ff_hot).

40. First search from code 0 at ss_hot
--------------------------------------

The search bench after a power-down release (row alc_wake) starts from code
0 at 4.05 uA of ambient, and at ss_hot it ends on code 63 with 1.38 LSB at
OUT, where code 64 leaves 0.58 LSB. It does the same with START 2.2 us,
5 us or 20 us after the release, and in a copy of the deck with PD held
low, while the searches of the ALC bench, which start from the previous
code, end on 64.
Why the first trial from code 0 is decided wrongly there has not been
analysed yet, so the row stands in signoff/pending.
