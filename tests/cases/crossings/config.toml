# ============================================================================
# config.toml  Two crossings for the report script's own tests
# ============================================================================

kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "a_cold"
process = "sf"
vdd     = 1.0
temp    = -40

[[corner]]
name    = "b_hot"
process = "ff"
vdd     = 1.32
temp    = 105
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"

[[spec]]
name   = "zt_error"
figure = "dc.zt_error_pct"
max    = 0.5

[[spec]]
name   = "bandwidth"
figure = "ac.bw_mhz"
min    = 2.0

[[spec]]
name   = "phase_margin"
figure = "loop.pm_deg"
min    = 50

[[spec]]
name   = "noise"
figure = "noise.in_rms_na"
max    = 1.5

[[spec]]
name   = "tail_loop"
figure = "acm_loop.tail_pm_deg"
min    = 45

[[spec]]
name   = "out_loop"
figure = "acm_loop.out_pm_deg"
min    = 45

[[spec]]
name   = "startup"
figure = "startup.settle_us"
max    = 20

[[spec]]
name   = "bias_sinks"
figure = "bias.sink_error_pct"
max    = 3.0

[[spec]]
name      = "copy_tail"
figure    = "copy.tail_error_pct"
max       = 3.0
samples   = 40
statistic = "sigma"
corners   = ["b_hot"]

[[spec]]
name      = "copy_out"
figure    = "copy.out_error_pct"
max       = 3.0
samples   = 40
statistic = "sigma"
corners   = ["b_hot"]

[[spec]]
name    = "copy_tail_nominal"
figure  = "copy.tail_error_pct"
stretch = true

[[spec]]
name    = "copy_out_nominal"
figure  = "copy.out_error_pct"
stretch = true

[[spec]]
name    = "tail_pass_vsd"
figure  = "copy.tail_pass_vsd"
stretch = true

[[spec]]
name    = "out_pass_vsd"
figure  = "copy.out_pass_vsd"
stretch = true

[[spec]]
name    = "tail_pair_vds"
figure  = "copy.tail_pair_vds"
stretch = true

[[spec]]
name    = "tail_pair_vdsat"
figure  = "copy.tail_pair_vdsat"
stretch = true

[[spec]]
name    = "out_pair_vds"
figure  = "copy.out_pair_vds"
stretch = true

[[spec]]
name    = "out_pair_vdsat"
figure  = "copy.out_pair_vdsat"
stretch = true
