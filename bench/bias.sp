* bias.sp  Sink error of the bias block alone
* ============================================================================
* Each sink is held at the voltage that its load gives it in the front end,
* and its error is taken against the whole current that enters IBIAS (the
* bench source and its 100 MOhm). An open sink reads -100 %, and a reference
* that draws no current stops the deck before any error is printed.

.param vdd=1.2
.include ../build/xschem/tia_bias.spice
.include bias_source.inc

vdd  vdd 0 {vdd}
vss  vss 0 0
vpds pds 0 0
vib  ibias ibias_pin 0

* ----------------------------------------------------------------------------
* Sinks at their front-end voltages
* ----------------------------------------------------------------------------

vit it 0 {vdd-0.12}
vio io 0 {vdd-0.12}
via ia 0 {vdd-0.5}
* IL feeds the DAC's diode, which stands 0.70 V to 0.71 V below VDD at the
* slow corners (0.29 V above VSS at 1.0 V and 105 C), the lowest of its
* corners, and that drop is taken at every corner.
vil il 0 {vdd-0.71}

x1 vdd vss ibias_pin pd pdb it io ia il tia_bias

.control
op

let iref         = i(vib)
let it_error_pct = 100*(-i(vit)/iref - 1)
let io_error_pct = 100*(-i(vio)/iref - 1)
let ia_error_pct = 100*(-i(via)/iref - 1)
let il_error_pct = 100*(-i(vil)/iref - 1)

* worst magnitude of the four
let sink_error_pct = abs(it_error_pct)
if abs(io_error_pct) > sink_error_pct
  let sink_error_pct = abs(io_error_pct)
end
if abs(ia_error_pct) > sink_error_pct
  let sink_error_pct = abs(ia_error_pct)
end
if abs(il_error_pct) > sink_error_pct
  let sink_error_pct = abs(il_error_pct)
end

* bottom devices and the IBIAS node
let vds_ref = v(x1.s0)
let vds_it  = v(x1.st)
let vds_io  = v(x1.so)
let vds_ia  = v(x1.sa)
let vds_il  = v(x1.sl)
let v_ibias = v(ibias_pin)

print sink_error_pct
print it_error_pct io_error_pct ia_error_pct il_error_pct
print vds_ref vds_it vds_io vds_ia vds_il v_ibias
.endc
.end
