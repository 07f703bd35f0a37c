* ==============================================================================
* crisp_mdll.spice -- analog top of the MDLL, leaves connected
* ==============================================================================

.subckt crisp_mdll REF EN B0 B1 B2 B3 B4 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ L0 L1 L2 L3 L4 L5
+ D0 D1 D2 D3 D4 D5 D6 N0 N1 N2 N3 N4 INJ_EN RESTART BB CKDIV CLKOUT
+ VDD_BIAS VDD_DCO VDD_DIV VDD_SEL VDD_DTC VDD_BBPD VDD_BUF VSS

* ---------------------------------------------------------------- ring and window
Xbias   EN IB VDD_BIAS VSS crisp_bias
Xdco    REF SEL SELB B0 B1 B2 B3 B4 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 L0 L1 L2 L3 L4 L5
+ IB CKDIV CK F EDGED ADMIT VDD_DCO VSS crisp_dco
Xdiv    CK N0 N1 N2 N3 N4 INJ_EN RESTART MARK CKDIV VDD_DIV VSS crisp_div
Xsel    MARK CK F ADMIT SEL SELB VDD_SEL VSS crisp_sel

* ---------------------------------------------------------------- detector paths
Xdtc    REF D0 D1 D2 D3 D4 D5 D6 REFD VDD_DTC VSS crisp_dtc
Xbbpd   REFD EDGED BB VDD_BBPD VSS crisp_bbpd

* ---------------------------------------------------------------- output
Xbuf    CK CLKOUT VDD_BUF VSS crisp_buf

* ---------------------------------------------------------------- wiring
* wire: CK runs to the divider, the latch and the buffer, about 60 um
Cw_ck     CK     VSS 6f
* wire: F to the latch, 30 um
Cw_f      F      VSS 3f
* wire: window lines to the mux, 20 um each
Cw_sel    SEL    VSS 2f
Cw_selb   SELB   VSS 2f
Cw_mark   MARK   VSS 2f
Cw_admit  ADMIT  VSS 2f
* wire: REF to the mux tap and the DTC, 80 um
Cw_ref    REF    VSS 8f
* wire: detector inputs, 30 um each
Cw_refd   REFD   VSS 3f
Cw_edged  EDGED  VSS 3f
* wire: CKDIV to the EDGE tap and the logic, 100 um
Cw_ckdiv  CKDIV  VSS 10f
* wire: bias line, 40 um
Cw_ib     IB     VSS 4f

.ends crisp_mdll
