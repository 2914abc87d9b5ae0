* pelora_tia.spice  Pelora front end above the leaf cells
* ============================================================================
* Hand-written. pelora_tia is the whole front end with its ambient-light
* cancellation, and its search logic runs in ngspice's d_cosim, which serves
* one analysis a deck. A bench that runs more than one analysis places
* pelora_tia_fe with the logic's outputs held by the bench, or
* pelora_tia_idle, in which they stay at their values for ALC low (code 0,
* no half unit, no strobe) and GAIN low. The model card of d_cosim,
* alc_sar_cosim, comes with the deck.

.subckt pelora_tia VDD VSS IBIAS VREF IN OUT PD ALC GAIN CLK START RST_N DONE
+ CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
xfe    VDD VSS IBIAS VREF IN IN OUT PD ALC d6 d5 d4 d3 d2 d1 d0 half strobe cmp
+      gain_sw pelora_tia_fe
xlogic VDD VSS CLK START RST_N ALC GAIN cmp d6 d5 d4 d3 d2 d1 d0 half strobe
+      gain_sw DONE CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 alc_logic
.ends pelora_tia

.subckt pelora_tia_idle VDD VSS IBIAS VREF IN OUT PD ALC
xfe VDD VSS IBIAS VREF IN IN OUT PD ALC VSS VSS VSS VSS VSS VSS VSS VSS VSS
+   cmp VSS pelora_tia_fe
.ends pelora_tia_idle

* ============================================================================
* Analog front end with the ALC's DAC and comparator and the second range
* ============================================================================
* INN and FB stay apart, so that the loop bench can open the transimpedance
* loop between them. The photodiode, the DAC and the comparator's IN side sit
* on INN. The second range hangs on FB, so that the loop bench sees it. D6 to
* D0, HALF, STROBE and GAIN_SW come from the logic and CMP goes to it.

.subckt pelora_tia_fe VDD VSS IBIAS VREF INN FB OUT PD ALC
+ D6 D5 D4 D3 D2 D1 D0 HALF STROBE CMP GAIN_SW

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

xbias VDD VSS IBIAS PD pdb it io ia il tia_bias
xcore VDD VSS VREF INN FB OUT it io ia PD pdb tia_core
xgain VDD VSS VREF FB OUT GAIN_SW PD tia_gain
xalc  VDD VSS INN OUT il PD ALC D6 D5 D4 D3 D2 D1 D0 HALF STROBE CMP alc_fe

* ----------------------------------------------------------------------------
* Wire loads between blocks
* ----------------------------------------------------------------------------
* INN and FB leave the core 2.8 um apart on its left edge, so IN is a Metal3
* jumper about 3.2 um by 0.4 um (0.25 fF by the kit's area and fringe
* values), taken as 1 fF with its via stack. The DAC and the comparator sit
* beside that edge, and their IN branch is taken as 5 fF. tia_gain sits
* against the same edge, and its SUM and OUT branches are taken as 5 fF and
* 10 fF until it is drawn.

xcw_in   INN  VSS cparasitic C=1f
xcw_sum  FB   VSS cparasitic C=5f
xcw_gout OUT  VSS cparasitic C=10f
xcw_alc  INN  VSS cparasitic C=5f
xcw_out  OUT  VSS cparasitic C=20f
xcw_cmp  OUT  VSS cparasitic C=5f
xcw_vref VREF VSS cparasitic C=10f
xcw_it   it   VSS cparasitic C=15f
xcw_io   io   VSS cparasitic C=15f
xcw_ia   ia   VSS cparasitic C=15f
xcw_il   il   VSS cparasitic C=15f
xcw_pdb  pdb  VSS cparasitic C=10f

.ends pelora_tia_fe

* ============================================================================
* ALC's DAC and comparator with their standard cells
* ============================================================================
* Every logic level reaches the DAC and the comparator from VDD through the
* kit's cells. The comparator is powered only while a search runs, which
* HALF marks. Powered, its input pair loads IN with a capacitance that moves
* with OUT (at 4 uA its IN-side device goes linear and the bandwidth falls
* from 2.98 MHz to 2.62 MHz at tt), so it is off whenever a code is held.

.subckt alc_fe VDD VSS IN OUT IREF PD ALC D6 D5 D4 D3 D2 D1 D0 HALF STROBE CMP

xdac VDD VSS IN IREF c6 c5 c4 c3 c2 c1 c0 h alc_on PD alc_dac
xcmp VDD VSS OUT IN s q qb cmp_pd alc_cmp

xb6  c6     D6     VDD VSS sg13g2_buf_1
xb5  c5     D5     VDD VSS sg13g2_buf_1
xb4  c4     D4     VDD VSS sg13g2_buf_1
xb3  c3     D3     VDD VSS sg13g2_buf_1
xb2  c2     D2     VDD VSS sg13g2_buf_1
xb1  c1     D1     VDD VSS sg13g2_buf_1
xb0  c0     D0     VDD VSS sg13g2_buf_1
xbh  h      HALF   VDD VSS sg13g2_buf_1
xbs  s      STROBE VDD VSS sg13g2_buf_1
xba  alc_on ALC    VDD VSS sg13g2_buf_1
xbq  CMP    q      VDD VSS sg13g2_buf_1
xipd pd_n   PD     VDD VSS sg13g2_inv_1
xnpd cmp_pd h      pd_n VDD VSS sg13g2_nand2_1

.ends alc_fe

* ============================================================================
* Search logic
* ============================================================================
* rtl/alc_sar.sv through d_cosim. Its inputs enter through the kit's buffers
* and its outputs leave through them, so every pin sees a real cell. The
* bridges switch at VDD/2 and take the corner's {vdd} as their high level.

.subckt alc_logic VDD VSS CLK START RST_N ALC GAIN CMP
+ D6 D5 D4 D3 D2 D1 D0 HALF STROBE GAIN_SW DONE CODE6 CODE5 CODE4 CODE3 CODE2
+ CODE1 CODE0

* ----------------------------------------------------------------------------
* Input cells and bridge
* ----------------------------------------------------------------------------

xiclk clk_b   CLK   VDD VSS sg13g2_buf_1
xista start_b START VDD VSS sg13g2_buf_1
xirst rst_b   RST_N VDD VSS sg13g2_buf_1
xialc alc_b   ALC   VDD VSS sg13g2_buf_1
xigai gain_b  GAIN  VDD VSS sg13g2_buf_1

ain [clk_b rst_b start_b alc_b gain_b CMP]
+   [dclk drst dstart dalc dgain dcmp] alc_adc
.model alc_adc adc_bridge in_low={vdd/2} in_high={vdd/2}

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
* One input and one output vector, each listed from its MSB down as
* rtl/alc_sar_cosim.sv declares them.

asar [dcmp dgain dalc dstart drst dclk]
+    [dgainsw dstrobe ddone dhalf dc6 dc5 dc4 dc3 dc2 dc1 dc0] null alc_sar_cosim

* ----------------------------------------------------------------------------
* Output bridge and cells
* ----------------------------------------------------------------------------

aout [dc6 dc5 dc4 dc3 dc2 dc1 dc0 dhalf dstrobe dgainsw ddone]
+    [D6 D5 D4 D3 D2 D1 D0 HALF STROBE gain_sw_b done_b] alc_dac_bridge
.model alc_dac_bridge dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

xogai GAIN_SW gain_sw_b VDD VSS sg13g2_buf_1
xodon DONE    done_b    VDD VSS sg13g2_buf_2
xoc6  CODE6   D6        VDD VSS sg13g2_buf_2
xoc5  CODE5   D5        VDD VSS sg13g2_buf_2
xoc4  CODE4   D4        VDD VSS sg13g2_buf_2
xoc3  CODE3   D3        VDD VSS sg13g2_buf_2
xoc2  CODE2   D2        VDD VSS sg13g2_buf_2
xoc1  CODE1   D1        VDD VSS sg13g2_buf_2
xoc0  CODE0   D0        VDD VSS sg13g2_buf_2

.ends alc_logic
