* ==============================================================================
* crisp_models.spice -- model ring and divider for the transistor top
* ==============================================================================
* Ports are those of the transistor cells, so a deck swaps them by name.

* ------------------------------------------------------------------ ring DCO
* The Verilog-A ring of model/crisp_ring.va, which the deck loads and fits as
* the model crisp_ring_fit.  It takes the fine code in binary, so the DAC's
* thermometer lines are counted: bit b of the count is the exclusive OR of
* every line whose number is a multiple of 2^b.
.subckt crisp_dco_model REF SEL SELB B0 B1 B2 B3 B4 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ L0 L1 L2 L3 L4 L5 IB CKDIV CK F EDGE ADMIT VDD VSS supply=1.8
Rib     IB     VSS    40k
Alines  [T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15]
+       [t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15] crisp_dco_adc
Abit0   [t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15] bit0 crisp_dco_xor
Abit1   [t2 t4 t6 t8 t10 t12 t14] bit1 crisp_dco_xor
Abit2   [t4 t8 t12] bit2 crisp_dco_xor
Abit3   t8     bit3   crisp_dco_buffer
Acount  [bit0 bit1 bit2 bit3] [FINE6 FINE7 FINE8 FINE9] crisp_dco_dac
Nring   REF SEL SELB B0 B1 B2 B3 B4 L0 L1 L2 L3 L4 L5 FINE6 FINE7 FINE8 FINE9
+       CKDIV CK CKN F EDGE ADMIT VDD VSS crisp_ring_fit
.model crisp_dco_adc    adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=1p fall_delay=1p
.model crisp_dco_xor    d_xor rise_delay=1p fall_delay=1p
.model crisp_dco_buffer d_buffer rise_delay=1p fall_delay=1p
.model crisp_dco_dac    dac_bridge out_low=0 out_high={supply} t_rise=100p t_fall=100p
.ends crisp_dco_model

* ------------------------------------------------------------------ divider
* XSPICE counters clocked on CK's fall, at a fixed ratio given as a
* parameter; the N pins are not read.  INJ_EN is taken at every CK fall, as
* the cell takes it on the step into its terminal count, and the logic
* changes it half a reference period from the window, so MARK pulses stay
* whole.  The delays run from CK's fall to the outputs' midpoints, and the
* bridges and counters take 22 to 23 ps of them.
.subckt crisp_div_model CK N0 N1 N2 N3 N4 INJ_EN RESTART MARK CKDIV VDD VSS ratio=16
+ delay_mark=24p delay_ckdiv=23p supply=1.8
Aadc    [CK INJ_EN]      [ck_d inj_d]  crisp_div_adc
Ackb    ck_d             ckb_d         crisp_div_inv
Adiv    ckb_d            ckdiv_d       crisp_div_half
Amark   ckb_d            mark_raw      crisp_div_one
Aarm    inj_d ckb_d NULL NULL armed armedb crisp_div_dff
Aand    [mark_raw armed] mark_d        crisp_div_and
Adac    [mark_d ckdiv_d] [MARK CKDIV]  crisp_div_dac
.model crisp_div_adc  adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=1p fall_delay=1p
.model crisp_div_inv  d_inverter rise_delay=1p fall_delay=1p
.model crisp_div_half d_fdiv div_factor={ratio} high_cycles={ratio/2} i_count=0
+ rise_delay={max(1p, delay_ckdiv - 22p)} fall_delay={max(1p, delay_ckdiv - 22p)}
.model crisp_div_one  d_fdiv div_factor={ratio} high_cycles=1 i_count=0 rise_delay=1p fall_delay=1p
.model crisp_div_dff  d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model crisp_div_and  d_and rise_delay={max(1p, delay_mark - 23p)} fall_delay={max(1p, delay_mark - 23p)}
.model crisp_div_dac  dac_bridge out_low=0 out_high={supply} t_rise=40p t_fall=40p
.ends crisp_div_model
