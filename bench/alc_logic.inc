* alc_logic.inc  Search logic in Icarus through d_cosim
* ============================================================================
* make rtl compiles rtl/alc_sar_cosim.sv and rtl/alc_sar.sv into this file.

.model alc_sar_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sar/alc_sar_cosim.vvp"]
