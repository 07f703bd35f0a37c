* ==============================================================================
* crisp_models.spice -- behavioural stand-ins for the MDLL blocks
* ==============================================================================
* Every node is a first-order stage dv/dt = (target - v)/tau on a 200 fF
* capacitor, so wire and pin loads barely move it.  Logic levels come from a
* steep tanh of the input.  Ports are those of the transistor cells, so a deck
* can swap one block at a time.

.func level(x, supply) {0.5*(1 + tanh(12*(x/supply - 0.5)))}
.func either(a, b) {a + b - a*b}
.func ramp(error, rate) {rate*tanh(error/(rate*60p))}

* ------------------------------------------------------------------ ring DCO
* f = fband(B) * (1 + span*(F - 512)/1024), fband from 1/(period_top + (31 - B)*period_step)
.subckt crisp_dco_model REF SEL SELB B0 B1 B2 B3 B4 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ L0 L1 L2 L3 L4 L5 IB CKDIV CK F EDGE ADMIT VDD VSS
+ period_top=0.667n period_step=0.1075n span=0.16 fit=0.62 admit_lead=0.8 timeout=7 edge_delay=20p
Rib     IB     VSS    40k
Bband   band   VSS    V = level(v(B0,VSS),v(VDD,VSS)) + 2*level(v(B1,VSS),v(VDD,VSS)) + 4*level(v(B2,VSS),v(VDD,VSS))
+                       + 8*level(v(B3,VSS),v(VDD,VSS)) + 16*level(v(B4,VSS),v(VDD,VSS))
Bsegs   segs   VSS    V = level(v(T1,VSS),v(VDD,VSS)) + level(v(T2,VSS),v(VDD,VSS)) + level(v(T3,VSS),v(VDD,VSS))
+                       + level(v(T4,VSS),v(VDD,VSS)) + level(v(T5,VSS),v(VDD,VSS)) + level(v(T6,VSS),v(VDD,VSS))
+                       + level(v(T7,VSS),v(VDD,VSS)) + level(v(T8,VSS),v(VDD,VSS)) + level(v(T9,VSS),v(VDD,VSS))
+                       + level(v(T10,VSS),v(VDD,VSS)) + level(v(T11,VSS),v(VDD,VSS)) + level(v(T12,VSS),v(VDD,VSS))
+                       + level(v(T13,VSS),v(VDD,VSS)) + level(v(T14,VSS),v(VDD,VSS)) + level(v(T15,VSS),v(VDD,VSS))
Bfine   fine   VSS    V = 64*v(segs,VSS) + level(v(L0,VSS),v(VDD,VSS)) + 2*level(v(L1,VSS),v(VDD,VSS)) + 4*level(v(L2,VSS),v(VDD,VSS))
+                       + 8*level(v(L3,VSS),v(VDD,VSS)) + 16*level(v(L4,VSS),v(VDD,VSS)) + 32*level(v(L5,VSS),v(VDD,VSS))
Btau    tau    VSS    V = fit*(period_top + (31 - v(band,VSS))*period_step) / (6*0.693*(1 + span*(v(fine,VSS) - 512)/1024)) * 1e9

* mux stage, REFB = NAND(REF, SEL): pull-ups through F with SEL low or through
* REFB with ADMIT low,
* pull-downs through F with SELB high, REFB with SEL high, or ADMIT and F with
* SEL high.  CK holds where neither acts.
Brefb   VSS    REFB   I = 200f*(v(VDD,VSS)*(1 - level(v(REF,VSS),v(VDD,VSS))*level(v(SEL,VSS),v(VDD,VSS)))
+                         - v(REFB,VSS))/20p
Crefb   REFB   VSS    200f
Bup     up     VSS    V = either((1 - level(v(SEL,VSS),v(VDD,VSS)))*(1 - level(v(F,VSS),v(VDD,VSS))),
+                         (1 - level(v(ADMIT,VSS),v(VDD,VSS)))*(1 - level(v(REFB,VSS),v(VDD,VSS))))
Bdown   down   VSS    V = either(level(v(F,VSS),v(VDD,VSS))*level(v(SELB,VSS),v(VDD,VSS)),
+                         level(v(SEL,VSS),v(VDD,VSS))*either(level(v(REFB,VSS),v(VDD,VSS)),
+                         level(v(ADMIT,VSS),v(VDD,VSS))*level(v(F,VSS),v(VDD,VSS))))
* The stages slew at a fixed rate from rail to rail, so each edge takes
* 0.693 tau to mid-swing and every swing ends well before the next edge.  An
* RC stage that never reaches its rail remembers a held edge in the periods
* after it, which the transistor ring does not.
Brate   rate   VSS    V = v(VDD,VSS)/(1.386*v(tau,VSS)*1n)*1p
Bmux    VSS    CK     I = 200f*(v(up,VSS)*ramp(v(VDD,VSS) - v(CK,VSS), v(rate,VSS)/1p)
+                         - v(down,VSS)*ramp(v(CK,VSS), v(rate,VSS)/1p))
Cck     CK     VSS    200f

* starved stages and the ADMIT replica
Bstage2 VSS    CKN    I = 200f*ramp(v(VDD,VSS)*(1 - level(v(CK,VSS),v(VDD,VSS))) - v(CKN,VSS), v(rate,VSS)/1p)
Cckn    CKN    VSS    200f
Bstage3 VSS    F      I = 200f*ramp(v(VDD,VSS)*(1 - level(v(CKN,VSS),v(VDD,VSS))) - v(F,VSS), v(rate,VSS)/1p)
Cf      F      VSS    200f
Badmit  VSS    ADMIT  I = 200f*ramp(v(VDD,VSS)*either(1 - level(v(CKN,VSS),v(VDD,VSS)), level(v(late,VSS),v(VDD,VSS)))
+                         - v(ADMIT,VSS), v(rate,VSS)/(admit_lead*1p))
Cadmit  ADMIT  VSS    200f

* time-out: late charges slowly while CK is low and resets at once on its
* rise, and raises ADMIT about a period after CK's natural rise
Blate   VSS    late   I = 200f*(level(v(CKN,VSS),v(VDD,VSS))*(v(VDD,VSS) - v(late,VSS))/(timeout*v(tau,VSS)*1n)
+                         - (1 - level(v(CKN,VSS),v(VDD,VSS)))*v(late,VSS)/20p)
Clate   late   VSS    200f

* EDGE tap: set by F's fall while CKDIV is high, then a short delay
Bset    VSS    held   I = 200f*(v(VDD,VSS)*level(v(CKDIV,VSS),v(VDD,VSS))*either(level(v(held,VSS),v(VDD,VSS)),
+                         1 - level(v(F,VSS),v(VDD,VSS))) - v(held,VSS))/30p
Cheld   held   VSS    200f
Bslow   VSS    slow   I = 200f*(v(VDD,VSS)*level(v(held,VSS),v(VDD,VSS)) - v(slow,VSS))/(edge_delay/0.693)
Cslow   slow   VSS    200f
Bedge   VSS    EDGE   I = 200f*(v(VDD,VSS)*level(v(slow,VSS),v(VDD,VSS)) - v(EDGE,VSS))/10p
Cedge   EDGE   VSS    200f
.ends crisp_dco_model

* ------------------------------------------------------------------ select latch
.subckt crisp_sel_model MARK CK F ADMIT SEL SELB VDD VSS delay_set=60p delay_timeout=150p
Bmarkd  VSS    markd  I = 200f*(v(MARK,VSS) - v(markd,VSS))/delay_set
Cmarkd  markd  VSS    200f
Bfd     VSS    fd     I = 200f*(v(F,VSS) - v(fd,VSS))/delay_timeout
Cfd     fd     VSS    200f
Bset    set    VSS    V = level(v(MARK,VSS),v(VDD,VSS))*(1 - level(v(markd,VSS),v(VDD,VSS)))
Breset  reset  VSS    V = (1 - level(v(F,VSS),v(VDD,VSS)))*either(level(v(CK,VSS),v(VDD,VSS)), 1 - level(v(fd,VSS),v(VDD,VSS)))
Bq      VSS    SEL    I = 200f*(v(VDD,VSS)*(1 - v(reset,VSS))*either(v(set,VSS), level(v(SEL,VSS),v(VDD,VSS))) - v(SEL,VSS))/20p
Cq      SEL    VSS    200f
Bqb     VSS    SELB   I = 200f*(v(VDD,VSS)*(1 - level(v(SEL,VSS),v(VDD,VSS))) - v(SELB,VSS))/20p
Cqb     SELB   VSS    200f
.ends crisp_sel_model

* ------------------------------------------------------------------ DTC
.subckt crisp_dtc_model REF D0 D1 D2 D3 D4 D5 D6 REFD VDD VSS delay_zero=150p lsb=3p
Bcode   code   VSS    V = level(v(D0,VSS),v(VDD,VSS)) + 2*level(v(D1,VSS),v(VDD,VSS)) + 4*level(v(D2,VSS),v(VDD,VSS))
+                       + 8*level(v(D3,VSS),v(VDD,VSS)) + 16*level(v(D4,VSS),v(VDD,VSS)) + 32*level(v(D5,VSS),v(VDD,VSS))
+                       + 64*level(v(D6,VSS),v(VDD,VSS))
Bslow   VSS    slow   I = 200f*(v(VDD,VSS)*level(v(REF,VSS),v(VDD,VSS)) - v(slow,VSS))/((delay_zero + lsb*v(code,VSS))/0.693)
Cslow   slow   VSS    200f
Bout    VSS    REFD   I = 200f*(v(VDD,VSS)*level(v(slow,VSS),v(VDD,VSS)) - v(REFD,VSS))/10p
Cout    REFD   VSS    200f
.ends crisp_dtc_model

* ------------------------------------------------------------------ detector
* master follows EDGE while REFD is low, slave takes the master while REFD is high
.subckt crisp_bbpd_model REFD EDGE BB VDD VSS
Bmaster VSS    master I = 200f*(v(VDD,VSS)*((1 - level(v(REFD,VSS),v(VDD,VSS)))*level(v(EDGE,VSS),v(VDD,VSS))
+                         + level(v(REFD,VSS),v(VDD,VSS))*level(v(master,VSS),v(VDD,VSS))) - v(master,VSS))/5p
Cmaster master VSS    200f
Bslave  VSS    BB     I = 200f*(v(VDD,VSS)*(level(v(REFD,VSS),v(VDD,VSS))*level(v(master,VSS),v(VDD,VSS))
+                         + (1 - level(v(REFD,VSS),v(VDD,VSS)))*level(v(BB,VSS),v(VDD,VSS))) - v(BB,VSS))/20p
Cslave  BB     VSS    200f
.ends crisp_bbpd_model

* ------------------------------------------------------------------ bias
.subckt crisp_bias_model EN IB VDD VSS
Rbias   VDD    IB     60k
.ends crisp_bias_model

* ------------------------------------------------------------------ output buffer
.subckt crisp_buf_model CK CLKOUT VDD VSS
Bmid    VSS    mid    I = 200f*(v(VDD,VSS)*(1 - level(v(CK,VSS),v(VDD,VSS))) - v(mid,VSS))/15p
Cmid    mid    VSS    200f
Bout    VSS    CLKOUT I = 200f*(v(VDD,VSS)*(1 - level(v(mid,VSS),v(VDD,VSS))) - v(CLKOUT,VSS))/20p
.ends crisp_buf_model

* ------------------------------------------------------------------ divider
* XSPICE counters clocked on CK's fall, at a fixed ratio given as a
* parameter; the N pins are not read.  INJ_EN is taken at every CK fall, as
* the cell takes it on the step into its terminal count, and the logic
* changes it half a reference period from the window, so MARK pulses stay
* whole.  The delays run from CK's fall to the outputs' midpoints, and the
* bridges and counters take 22 to 23 ps of them.
.subckt crisp_div_model CK N0 N1 N2 N3 N4 INJ_EN RESTART MARK CKDIV VDD VSS ratio=16
+ delay_mark=24p delay_ckdiv=23p
Aadc    [CK INJ_EN]      [ck_d inj_d]  crisp_div_adc
Ackb    ck_d             ckb_d         crisp_div_inv
Adiv    ckb_d            ckdiv_d       crisp_div_half
Amark   ckb_d            mark_raw      crisp_div_one
Aarm    inj_d ckb_d NULL NULL armed armedb crisp_div_dff
Aand    [mark_raw armed] mark_d        crisp_div_and
Adac    [mark_d ckdiv_d] [MARK CKDIV]  crisp_div_dac
.model crisp_div_adc  adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model crisp_div_inv  d_inverter rise_delay=1p fall_delay=1p
.model crisp_div_half d_fdiv div_factor={ratio} high_cycles={ratio/2} i_count=0
+ rise_delay={max(1p, delay_ckdiv - 22p)} fall_delay={max(1p, delay_ckdiv - 22p)}
.model crisp_div_one  d_fdiv div_factor={ratio} high_cycles=1 i_count=0 rise_delay=1p fall_delay=1p
.model crisp_div_dff  d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model crisp_div_and  d_and rise_delay={max(1p, delay_mark - 23p)} fall_delay={max(1p, delay_mark - 23p)}
.model crisp_div_dac  dac_bridge out_low=0 out_high=1.8 t_rise=40p t_fall=40p
.ends crisp_div_model
