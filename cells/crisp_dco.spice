* ==============================================================================
* crisp_dco.spice -- three-stage ring DCO with injection mux
* ==============================================================================

.subckt crisp_dco REF SEL SELB B0 B1 B2 B3 B4 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ L0 L1 L2 L3 L4 L5 IB CKDIV CK F EDGE ADMIT VDD VSS

* ------------------------------------------------------------------ bias mirror
* IB sets 0.5 uA a unit. VP carries the base current plus the fine DAC, and
* VN copies it, so every starve finger conducts the VP diode's current.
XNIB     IB     IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58   m=40  $ long L, mirror match
XNBASE   VP     IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58   m=56  $ base current, 1.4x IB
* The diodes sit behind copies of the switch drop (one finger's share of a
* stage switch), so the starve fingers match them while their switch is on.
XPD      VP     VP     pd     VDD  sky130_fd_pr__pfet_01v8 w=0.7    l=0.15  ad=0.203   as=0.203   pd=1.98   ps=1.98         $ one starve finger
XPDS     pd     VSS    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.071  l=0.15  ad=0.311   as=0.311   pd=2.72   ps=2.72         $ one finger of the switch
XPN      VN     VP     pn     VDD  sky130_fd_pr__pfet_01v8 w=0.7    l=0.15  ad=0.203   as=0.203   pd=1.98   ps=1.98         $ one starve finger
XPNS     pn     VSS    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.071  l=0.15  ad=0.311   as=0.311   pd=2.72   ps=2.72         $ one finger of the switch
XND      VN     VN     nd     VSS  sky130_fd_pr__nfet_01v8 w=0.45   l=0.15  ad=0.131   as=0.131   pd=1.48   ps=1.48         $ one starve finger
XNDS     nd     VDD    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.429  l=0.15  ad=0.124   as=0.124   pd=1.44   ps=1.44         $ one finger of the switch
XDP      VDD    VP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=10     l=5     ad=2.9     as=2.9     pd=20.58  ps=20.58  m=4   $ 1.7 pF, holds VP against kickback
XDN      VSS    VN     VSS    VSS  sky130_fd_pr__nfet_01v8 w=10     l=5     ad=2.9     as=2.9     pd=20.58  ps=20.58  m=4   $ 1.7 pF, holds VN against kickback

* ------------------------------------------------------------- fine DAC current
XSS1     VP     T1     sg1    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, switch
XSI1     sg1    IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58         $ one unit, 64 LSB
XSS2     VP     T2     sg2    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, switch
XSI2     sg2    IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58         $ one unit, 64 LSB
XSS3     VP     T3     sg3    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, switch
XSI3     sg3    IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58         $ one unit, 64 LSB
XSS4     VP     T4     sg4    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, switch
XSI4     sg4    IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58         $ one unit, 64 LSB
XSS5     VP     T5     sg5    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, switch
XSI5     sg5    IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58         $ one unit, 64 LSB
XSS6     VP     T6     sg6    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, switch
XSI6     sg6    IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58         $ one unit, 64 LSB
XSS7     VP     T7     sg7    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, switch
XSI7     sg7    IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58         $ one unit, 64 LSB
XSS8     VP     T8     sg8    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, switch
XSI8     sg8    IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58         $ one unit, 64 LSB
XSS9     VP     T9     sg9    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, switch
XSI9     sg9    IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58         $ one unit, 64 LSB
XSS10    VP     T10    sg10   VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, switch
XSI10    sg10   IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58         $ one unit, 64 LSB
XSS11    VP     T11    sg11   VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, switch
XSI11    sg11   IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58         $ one unit, 64 LSB
XSS12    VP     T12    sg12   VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, switch
XSI12    sg12   IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58         $ one unit, 64 LSB
XSS13    VP     T13    sg13   VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, switch
XSI13    sg13   IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58         $ one unit, 64 LSB
XSS14    VP     T14    sg14   VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, switch
XSI14    sg14   IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58         $ one unit, 64 LSB
XSS15    VP     T15    sg15   VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, switch
XSI15    sg15   IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58         $ one unit, 64 LSB
* One unit divided by 64 feeds the binary LSBs. XLP and XLM are weak so that
* VL sits near VP, which keeps 63 LSBs below one segment at the carries.
XLI      VL     IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58         $ one unit
XLP      VL     VL     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=6     ad=0.122   as=0.122   pd=1.42   ps=1.42         $ long L, sets VL
XLM      VLN    VL     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=6     ad=0.122   as=0.122   pd=1.42   ps=1.42         $ long L, matches XLP
XLD      VLN    VLN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58   m=64  $ 64 LSB units
XLS0     VP     L0     lb0    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, switch
XLU0     lb0    VLN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58         $ 1 LSB
XLS1     VP     L1     lb1    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, switch
XLU1     lb1    VLN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58   m=2   $ 2 LSB
XLS2     VP     L2     lb2    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, switch
XLU2     lb2    VLN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58   m=4   $ 4 LSB
XLS3     VP     L3     lb3    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, switch
XLU3     lb3    VLN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58   m=8   $ 8 LSB
XLS4     VP     L4     lb4    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, switch
XLU4     lb4    VLN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58   m=16  $ 16 LSB
XLS5     VP     L5     lb5    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, switch
XLU5     lb5    VLN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58   m=32  $ 32 LSB

* ---------------------------------------------------------------- injection mux
* CK = NOT(F.SELB + REFB.SEL) with REFB = NAND(REF, SEL), so the injection
* pull-up is off outside the window with no select device in it. Both pull-ups
* are 2-stacks of one size, the timed gate next to CK, so F, ADMIT and REF
* reach CK through the same stack. ADMIT holds CK low only while F is high, so
* its rise at the time-out never pulls against a reference edge.
XPRB     REFB   REF    VDD    VDD  sky130_fd_pr__pfet_01v8 w=8      l=0.15  ad=2.32    as=2.32    pd=16.58  ps=16.58        $ REF tap, drives the wide XP1R
XPRS     REFB   SEL    VDD    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58         $ holds REFB high, untimed
XNRB     REFB   REF    nrb    VSS  sky130_fd_pr__nfet_01v8 w=7      l=0.15  ad=2.03    as=2.03    pd=14.58  ps=14.58        $ 2-stack, REF tap speed
XNRS     nrb    SEL    VSS    VSS  sky130_fd_pr__nfet_01v8 w=7      l=0.15  ad=2.03    as=2.03    pd=14.58  ps=14.58        $ 2-stack, REF tap speed
XP1S     mp     SEL    VDD    VDD  sky130_fd_pr__pfet_01v8 w=20     l=0.15  ad=5.8     as=5.8     pd=40.58  ps=40.58        $ ring pull-up, min L speed
XP1F     CK     F      mp     VDD  sky130_fd_pr__pfet_01v8 w=20     l=0.15  ad=5.8     as=5.8     pd=40.58  ps=40.58        $ ring pull-up, min L speed
XP1A     mpa    ADMIT  VDD    VDD  sky130_fd_pr__pfet_01v8 w=20     l=0.15  ad=5.8     as=5.8     pd=40.58  ps=40.58        $ injection pull-up, as the ring
XP1R     CK     REFB   mpa    VDD  sky130_fd_pr__pfet_01v8 w=20     l=0.15  ad=5.8     as=5.8     pd=40.58  ps=40.58        $ injection pull-up, as the ring
XN1F     CK     F      mnf    VSS  sky130_fd_pr__nfet_01v8 w=7      l=0.15  ad=2.03    as=2.03    pd=14.58  ps=14.58        $ ring pull-down, min L speed
XN1B     mnf    SELB   VSS    VSS  sky130_fd_pr__nfet_01v8 w=7      l=0.15  ad=2.03    as=2.03    pd=14.58  ps=14.58        $ ring pull-down, min L speed
XN1R     CK     REFB   mni    VSS  sky130_fd_pr__nfet_01v8 w=5      l=0.15  ad=1.45    as=1.45    pd=10.58  ps=10.58        $ holds CK low in the window
XN1A     CK     ADMIT  mna    VSS  sky130_fd_pr__nfet_01v8 w=5      l=0.15  ad=1.45    as=1.45    pd=10.58  ps=10.58        $ holds CK low until ADMIT
XN1E     mna    F      mni    VSS  sky130_fd_pr__nfet_01v8 w=5      l=0.15  ad=1.45    as=1.45    pd=10.58  ps=10.58        $ holds CK low until ADMIT
XN1S     mni    SEL    VSS    VSS  sky130_fd_pr__nfet_01v8 w=5      l=0.15  ad=1.45    as=1.45    pd=10.58  ps=10.58        $ holds CK low in the window

* --------------------------------------------------------------- starved stages
* The starve devices sit between the switch and the output, so no internal
* node dumps charge into the output and the fine code sets the whole slope.
* Their L is minimum because their channel loads the output.
XP2      s2p    CK     VDD    VDD  sky130_fd_pr__pfet_01v8 w=30     l=0.15  ad=8.7     as=8.7     pd=60.58  ps=60.58        $ switch, 6x the starve current
XP2S     CKN    VP     s2p    VDD  sky130_fd_pr__pfet_01v8 w=19.6   l=0.15  ad=2.842   as=3.045   pd=27.72  ps=29.7   nf=28 $ 28 starve fingers
XN2S     CKN    VN     s2n    VSS  sky130_fd_pr__nfet_01v8 w=12.6   l=0.15  ad=1.827   as=1.957   pd=20.72  ps=22.2   nf=28 $ 28 starve fingers
XN2      s2n    CK     VSS    VSS  sky130_fd_pr__nfet_01v8 w=12     l=0.15  ad=3.48    as=3.48    pd=24.58  ps=24.58        $ switch, 6x the starve current
XP3      s3p    CKN    VDD    VDD  sky130_fd_pr__pfet_01v8 w=30     l=0.15  ad=8.7     as=8.7     pd=60.58  ps=60.58        $ switch, 6x the starve current
XP3S     F      VP     s3p    VDD  sky130_fd_pr__pfet_01v8 w=19.6   l=0.15  ad=2.842   as=3.045   pd=27.72  ps=29.7   nf=28 $ 28 starve fingers
XN3S     F      VN     s3n    VSS  sky130_fd_pr__nfet_01v8 w=12.6   l=0.15  ad=1.827   as=1.957   pd=20.72  ps=22.2   nf=28 $ 28 starve fingers
XN3      s3n    CKN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=12     l=0.15  ad=3.48    as=3.48    pd=24.58  ps=24.58        $ switch, 6x the starve current

* ------------------------------------------------------------------- ADMIT
* Two starved stages from CK on the ring's own starve lines. The first (ac)
* carries a share of the band bank, so ADMIT's fall keeps its place in the
* period over the bands; the second drives ADMIT with many fingers. tob, a
* slow copy of the first stage, raises ADMIT again as the time-out.
XA1P     a1p    CK     VDD    VDD  sky130_fd_pr__pfet_01v8 w=15     l=0.15  ad=4.35    as=4.35    pd=30.58  ps=30.58        $ switch, small drop at the fingers
XA1PS    ac     VP     a1p    VDD  sky130_fd_pr__pfet_01v8 w=18.9   l=0.15  ad=2.842   as=2.842   pd=27.72  ps=27.72  nf=27 $ 27 starve fingers, set ADMIT's lead
XA1NS    ac     VN     a1n    VSS  sky130_fd_pr__nfet_01v8 w=14.4   l=0.15  ad=2.088   as=2.219   pd=23.68  ps=25.16  nf=32 $ 32 starve fingers, quick return
XA1N     a1n    CK     VSS    VSS  sky130_fd_pr__nfet_01v8 w=10     l=0.15  ad=2.9     as=2.9     pd=20.58  ps=20.58        $ switch, ac falls early
XTOP     top    ac     VDD    VDD  sky130_fd_pr__pfet_01v8 w=12     l=0.15  ad=3.48    as=3.48    pd=24.58  ps=24.58        $ switch, fast return
XTOPS    tob    VP     top    VDD  sky130_fd_pr__pfet_01v8 w=19.6   l=0.15  ad=2.842   as=3.045   pd=27.72  ps=29.7   nf=28 $ 28 starve fingers, fast return
XTONS    tob    VN     ton    VSS  sky130_fd_pr__nfet_01v8 w=10.8   l=0.15  ad=1.566   as=1.697   pd=17.76  ps=19.24  nf=24 $ 24 starve fingers, sets the time-out
XTON     ton    ac     VSS    VSS  sky130_fd_pr__nfet_01v8 w=3      l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58         $ switch, light ac load
* Two small starved stages square up the time-out. Fed from tob's slow ramp,
* ADMIT rose over some 200 ps and slowed CK for references near the time-out.
XTB1P    tb1p   tob    VDD    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58         $ switch, light tob load
XTB1PS   tb1    VP     tb1p   VDD  sky130_fd_pr__pfet_01v8 w=2.8    l=0.15  ad=0.406   as=0.609   pd=3.96   ps=5.94   nf=4  $ 4 starve fingers, small load
XTB1NS   tb1    VN     tb1n   VSS  sky130_fd_pr__nfet_01v8 w=1.8    l=0.15  ad=0.261   as=0.392   pd=2.96   ps=4.44   nf=4  $ 4 starve fingers, small load
XTB1N    tb1n   tob    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58         $ switch, light tob load
XTB2P    tb2p   tb1    VDD    VDD  sky130_fd_pr__pfet_01v8 w=6      l=0.15  ad=1.74    as=1.74    pd=12.58  ps=12.58        $ switch, carries 16 fingers
XTB2PS   tos    VP     tb2p   VDD  sky130_fd_pr__pfet_01v8 w=11.2   l=0.15  ad=1.624   as=1.827   pd=15.84  ps=17.82  nf=16 $ 16 starve fingers, squares the time-out
XTB2NS   tos    VN     tb2n   VSS  sky130_fd_pr__nfet_01v8 w=7.2    l=0.15  ad=1.044   as=1.174   pd=11.84  ps=13.32  nf=16 $ 16 starve fingers, squares the time-out
XTB2N    tb2n   tb1    VSS    VSS  sky130_fd_pr__nfet_01v8 w=3      l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58         $ switch, carries 16 fingers
XA2PA    a2p    ac     VDD    VDD  sky130_fd_pr__pfet_01v8 w=10     l=0.15  ad=2.9     as=2.9     pd=20.58  ps=20.58        $ switch, untimed rise
XA2PT    a2p    tos    VDD    VDD  sky130_fd_pr__pfet_01v8 w=10     l=0.15  ad=2.9     as=2.9     pd=20.58  ps=20.58        $ switch, time-out rise
XA2PS    ADMIT  VP     a2p    VDD  sky130_fd_pr__pfet_01v8 w=21     l=0.15  ad=3.045   as=3.248   pd=29.7   ps=31.68  nf=30 $ 30 starve fingers, untimed rise
XA2NS    ADMIT  VN     a2n    VSS  sky130_fd_pr__nfet_01v8 w=50.4   l=0.15  ad=7.308   as=7.439   pd=82.88  ps=84.36  nf=112 $ 112 starve fingers, sharp fall
XA2NA    a2n    ac     a2t    VSS  sky130_fd_pr__nfet_01v8 w=30     l=0.15  ad=8.7     as=8.7     pd=60.58  ps=60.58        $ switch, carries the fall
XA2NT    a2t    tos    VSS    VSS  sky130_fd_pr__nfet_01v8 w=30     l=0.15  ad=8.7     as=8.7     pd=60.58  ps=60.58        $ switch, carries the fall

* -------------------------------------------------------------------- band bank
* Bit b switches 2^b unit MIM capacitors onto CKN and F, 2^b half-size units
* onto CK, and the ADMIT chain's own shares onto ac and tob. A high bit
* removes them. CK needs its share because with two loaded nodes the slow
* bands lose their full swing and the capacitors stop tuning the ring. The
* units on ac are larger than the ring's: the bank part of ac's delay must
* outweigh the fixed gate loads by as much as the ring's does, or ADMIT's
* lead does not scale with the period. While a bit is off, XH ties its
* bottom plates to the ring node, so they never float below ground.
XPBI0    BN0    B0     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84   l=0.15  ad=0.244   as=0.244   pd=2.26   ps=2.26         $ min, static
XNBI0    BN0    B0     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, static
XPBI1    BN1    B1     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84   l=0.15  ad=0.244   as=0.244   pd=2.26   ps=2.26         $ min, static
XNBI1    BN1    B1     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, static
XPBI2    BN2    B2     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84   l=0.15  ad=0.244   as=0.244   pd=2.26   ps=2.26         $ min, static
XNBI2    BN2    B2     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, static
XPBI3    BN3    B3     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84   l=0.15  ad=0.244   as=0.244   pd=2.26   ps=2.26         $ min, static
XNBI3    BN3    B3     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, static
XPBI4    BN4    B4     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84   l=0.15  ad=0.244   as=0.244   pd=2.26   ps=2.26         $ min, static
XNBI4    BN4    B4     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, static
XCC0     CK     bc0                sky130_fd_pr__cap_mim_m3_1 w=2      l=2                                                     $ bottom plate on the switch
XSC0     bc0    BN0    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min per unit, RC under 40 ps
XHC0     bc0    B0     CK     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only
XCC1     CK     bc1                sky130_fd_pr__cap_mim_m3_1 w=2      l=2                                               m=2   $ bottom plate on the switch
XSC1     bc1    BN1    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42   m=2   $ min per unit, RC under 40 ps
XHC1     bc1    B1     CK     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only
XCC2     CK     bc2                sky130_fd_pr__cap_mim_m3_1 w=2      l=2                                               m=4   $ bottom plate on the switch
XSC2     bc2    BN2    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42   m=4   $ min per unit, RC under 40 ps
XHC2     bc2    B2     CK     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only
XCC3     CK     bc3                sky130_fd_pr__cap_mim_m3_1 w=2      l=2                                               m=8   $ bottom plate on the switch
XSC3     bc3    BN3    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42   m=8   $ min per unit, RC under 40 ps
XHC3     bc3    B3     CK     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only
XCC4     CK     bc4                sky130_fd_pr__cap_mim_m3_1 w=2      l=2                                               m=16  $ bottom plate on the switch
XSC4     bc4    BN4    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42   m=16  $ min per unit, RC under 40 ps
XHC4     bc4    B4     CK     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only
XCK0     CKN    bk0                sky130_fd_pr__cap_mim_m3_1 w=2.9    l=2.9                                                   $ bottom plate on the switch
XSK0     bk0    BN0    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min per unit, RC under 40 ps
XHK0     bk0    B0     CKN    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only
XCK1     CKN    bk1                sky130_fd_pr__cap_mim_m3_1 w=2.9    l=2.9                                             m=2   $ bottom plate on the switch
XSK1     bk1    BN1    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42   m=2   $ min per unit, RC under 40 ps
XHK1     bk1    B1     CKN    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only
XCK2     CKN    bk2                sky130_fd_pr__cap_mim_m3_1 w=2.9    l=2.9                                             m=4   $ bottom plate on the switch
XSK2     bk2    BN2    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42   m=4   $ min per unit, RC under 40 ps
XHK2     bk2    B2     CKN    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only
XCK3     CKN    bk3                sky130_fd_pr__cap_mim_m3_1 w=2.9    l=2.9                                             m=8   $ bottom plate on the switch
XSK3     bk3    BN3    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42   m=8   $ min per unit, RC under 40 ps
XHK3     bk3    B3     CKN    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only
XCK4     CKN    bk4                sky130_fd_pr__cap_mim_m3_1 w=2.9    l=2.9                                             m=16  $ bottom plate on the switch
XSK4     bk4    BN4    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42   m=16  $ min per unit, RC under 40 ps
XHK4     bk4    B4     CKN    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only
XCF0     F      bf0                sky130_fd_pr__cap_mim_m3_1 w=2.9    l=2.9                                                   $ bottom plate on the switch
XSF0     bf0    BN0    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min per unit, RC under 40 ps
XHF0     bf0    B0     F      VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only
XCF1     F      bf1                sky130_fd_pr__cap_mim_m3_1 w=2.9    l=2.9                                             m=2   $ bottom plate on the switch
XSF1     bf1    BN1    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42   m=2   $ min per unit, RC under 40 ps
XHF1     bf1    B1     F      VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only
XCF2     F      bf2                sky130_fd_pr__cap_mim_m3_1 w=2.9    l=2.9                                             m=4   $ bottom plate on the switch
XSF2     bf2    BN2    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42   m=4   $ min per unit, RC under 40 ps
XHF2     bf2    B2     F      VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only
XCF3     F      bf3                sky130_fd_pr__cap_mim_m3_1 w=2.9    l=2.9                                             m=8   $ bottom plate on the switch
XSF3     bf3    BN3    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42   m=8   $ min per unit, RC under 40 ps
XHF3     bf3    B3     F      VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only
XCF4     F      bf4                sky130_fd_pr__cap_mim_m3_1 w=2.9    l=2.9                                             m=16  $ bottom plate on the switch
XSF4     bf4    BN4    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42   m=16  $ min per unit, RC under 40 ps
XHF4     bf4    B4     F      VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only
XCA0     ac     ba0                sky130_fd_pr__cap_mim_m3_1 w=3.9    l=3.9                                                   $ bottom plate on the switch
XSA0     ba0    BN0    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min per unit, RC under 40 ps
XHA0     ba0    B0     ac     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only
XCA1     ac     ba1                sky130_fd_pr__cap_mim_m3_1 w=3.9    l=3.9                                             m=2   $ bottom plate on the switch
XSA1     ba1    BN1    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42   m=2   $ min per unit, RC under 40 ps
XHA1     ba1    B1     ac     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only
XCA2     ac     ba2                sky130_fd_pr__cap_mim_m3_1 w=3.9    l=3.9                                             m=4   $ bottom plate on the switch
XSA2     ba2    BN2    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42   m=4   $ min per unit, RC under 40 ps
XHA2     ba2    B2     ac     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only
XCA3     ac     ba3                sky130_fd_pr__cap_mim_m3_1 w=3.9    l=3.9                                             m=8   $ bottom plate on the switch
XSA3     ba3    BN3    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42   m=8   $ min per unit, RC under 40 ps
XHA3     ba3    B3     ac     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only
XCA4     ac     ba4                sky130_fd_pr__cap_mim_m3_1 w=3.9    l=3.9                                             m=16  $ bottom plate on the switch
XSA4     ba4    BN4    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42   m=16  $ min per unit, RC under 40 ps
XHA4     ba4    B4     ac     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only
XCT0     tob    bt0                sky130_fd_pr__cap_mim_m3_1 w=2.55   l=2.55                                                  $ bottom plate on the switch
XST0     bt0    BN0    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min per unit, RC under 40 ps
XHT0     bt0    B0     tob    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only
XCT1     tob    bt1                sky130_fd_pr__cap_mim_m3_1 w=2.55   l=2.55                                            m=2   $ bottom plate on the switch
XST1     bt1    BN1    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42   m=2   $ min per unit, RC under 40 ps
XHT1     bt1    B1     tob    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only
XCT2     tob    bt2                sky130_fd_pr__cap_mim_m3_1 w=2.55   l=2.55                                            m=4   $ bottom plate on the switch
XST2     bt2    BN2    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42   m=4   $ min per unit, RC under 40 ps
XHT2     bt2    B2     tob    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only
XCT3     tob    bt3                sky130_fd_pr__cap_mim_m3_1 w=2.55   l=2.55                                            m=8   $ bottom plate on the switch
XST3     bt3    BN3    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42   m=8   $ min per unit, RC under 40 ps
XHT3     bt3    B3     tob    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only
XCT4     tob    bt4                sky130_fd_pr__cap_mim_m3_1 w=2.55   l=2.55                                            m=16  $ bottom plate on the switch
XST4     bt4    BN4    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42   m=16  $ min per unit, RC under 40 ps
XHT4     bt4    B4     tob    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only

* --------------------------------------------------------------------- EDGE tap
* NAND latch: F falling sets EY while CKDIV is high, CKDIV low clears it.
XPEYA    EY     F      VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, light F load
XPEYB    EY     EX     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, static
XNEYA    EY     F      eyn    VSS  sky130_fd_pr__nfet_01v8 w=0.84   l=0.15  ad=0.244   as=0.244   pd=2.26   ps=2.26         $ 2-stack
XNEYB    eyn    EX     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84   l=0.15  ad=0.244   as=0.244   pd=2.26   ps=2.26         $ 2-stack
XPEXA    EX     CKDIV  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84   l=0.15  ad=0.244   as=0.244   pd=2.26   ps=2.26         $ min, static
XPEXB    EX     EY     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84   l=0.15  ad=0.244   as=0.244   pd=2.26   ps=2.26         $ min, static
XNEXA    EX     CKDIV  exn    VSS  sky130_fd_pr__nfet_01v8 w=0.84   l=0.15  ad=0.244   as=0.244   pd=2.26   ps=2.26         $ 2-stack
XNEXB    exn    EY     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84   l=0.15  ad=0.244   as=0.244   pd=2.26   ps=2.26         $ 2-stack
XPEO     EDGE   EX     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.26   l=0.15  ad=0.365   as=0.365   pd=3.1    ps=3.1          $ drives the detector
XNEO     EDGE   EX     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.63   l=0.15  ad=0.183   as=0.183   pd=1.84   ps=1.84         $ drives the detector

* ------------------------------------------------------------------------- wire
CWCK     CK     VSS    4f    $ wire, 40 um
CWCKN    CKN    VSS    4f    $ wire, 40 um
CWF      F      VSS    5f    $ wire, 50 um
CWADMIT  ADMIT  VSS    3f    $ wire, 30 um
CWac     ac     VSS    3f    $ wire, 30 um
CWtob    tob    VSS    2f    $ wire, 20 um
CWmpa    mpa    VSS    2f    $ wire, 10 um
CWa1p    a1p    VSS    2f    $ wire, 10 um
CWa1n    a1n    VSS    2f    $ wire, 10 um
CWa2p    a2p    VSS    2f    $ wire, 10 um
CWa2n    a2n    VSS    2f    $ wire, 10 um
CWa2t    a2t    VSS    2f    $ wire, 10 um
CWtop    top    VSS    2f    $ wire, 10 um
CWton    ton    VSS    2f    $ wire, 10 um
CWtb1    tb1    VSS    2f    $ wire, 10 um
CWtb1p   tb1p   VSS    2f    $ wire, 10 um
CWtb1n   tb1n   VSS    2f    $ wire, 10 um
CWtos    tos    VSS    2f    $ wire, 20 um
CWtb2p   tb2p   VSS    2f    $ wire, 10 um
CWtb2n   tb2n   VSS    2f    $ wire, 10 um
CWREFB   REFB   VSS    2f    $ wire, 20 um
CWmp     mp     VSS    2f    $ wire, 10 um
CWmni    mni    VSS    2f    $ wire, 10 um
CWmna    mna    VSS    2f    $ wire, 10 um
CWVP     VP     VSS    6f    $ wire, 60 um
CWVN     VN     VSS    6f    $ wire, 60 um
CWVL     VL     VSS    2f    $ wire, 10 um
CWVLN    VLN    VSS    2f    $ wire, 20 um
CWs2p    s2p    VSS    2f    $ wire, 10 um
CWs2n    s2n    VSS    2f    $ wire, 10 um
CWs3p    s3p    VSS    2f    $ wire, 10 um
CWs3n    s3n    VSS    2f    $ wire, 10 um
CWEY     EY     VSS    2f    $ wire, 10 um
CWEX     EX     VSS    2f    $ wire, 10 um
CWBN0    BN0    VSS    6f    $ wire, 60 um
CWBN1    BN1    VSS    6f    $ wire, 60 um
CWBN2    BN2    VSS    6f    $ wire, 60 um
CWBN3    BN3    VSS    6f    $ wire, 60 um
CWBN4    BN4    VSS    6f    $ wire, 60 um
CWbc0    bc0    VSS    2f    $ wire, plate to switch
CWbc1    bc1    VSS    2f    $ wire, plate to switch
CWbc2    bc2    VSS    2f    $ wire, plate to switch
CWbc3    bc3    VSS    2f    $ wire, plate to switch
CWbc4    bc4    VSS    2f    $ wire, plate to switch
CWbk0    bk0    VSS    2f    $ wire, plate to switch
CWbk1    bk1    VSS    2f    $ wire, plate to switch
CWbk2    bk2    VSS    2f    $ wire, plate to switch
CWbk3    bk3    VSS    2f    $ wire, plate to switch
CWbk4    bk4    VSS    2f    $ wire, plate to switch
CWbf0    bf0    VSS    2f    $ wire, plate to switch
CWbf1    bf1    VSS    2f    $ wire, plate to switch
CWbf2    bf2    VSS    2f    $ wire, plate to switch
CWbf3    bf3    VSS    2f    $ wire, plate to switch
CWbf4    bf4    VSS    2f    $ wire, plate to switch
CWba0    ba0    VSS    2f    $ wire, plate to switch
CWba1    ba1    VSS    2f    $ wire, plate to switch
CWba2    ba2    VSS    2f    $ wire, plate to switch
CWba3    ba3    VSS    2f    $ wire, plate to switch
CWba4    ba4    VSS    2f    $ wire, plate to switch
CWbt0    bt0    VSS    2f    $ wire, plate to switch
CWbt1    bt1    VSS    2f    $ wire, plate to switch
CWbt2    bt2    VSS    2f    $ wire, plate to switch
CWbt3    bt3    VSS    2f    $ wire, plate to switch
CWbt4    bt4    VSS    2f    $ wire, plate to switch

.ends crisp_dco
