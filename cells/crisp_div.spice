* ==============================================================================
* crisp_div.spice -- TSPC divide-by-N counter with edge mark
* ==============================================================================

.subckt crisp_div CK N0 N1 N2 N3 N4 INJ_EN RESTART MARK CKDIV VDD VSS

* Every flop is a TSPC flop whose first stage holds its logic, so each one
* stores the complement of the function its first pull-down computes.  A
* flop output held high dips at its own clock edge.  Such outputs feed only
* first stages on the same clock, where a dip can only weaken a pull-down, or
* flops on another clock.
*
* N3 is not decoded: 8 to 15 are told by N2..N0 and 16 by N4.

* -------------------------------------------------------------- clock input
XCKN     ck_n        CK          VSS         VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ lvt, small, CK load under 3 fF
XCKP     ck_n        CK          VDD         VDD  sky130_fd_pr__pfet_01v8      w=1.85  l=0.15  ad=0.5365 as=0.5365 pd=4.28  ps=4.28  $ wide, fast rise after CK falls
XCAN     ck_a        ck_n        VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.50  l=0.15  ad=0.1450 as=0.1450 pd=1.58  ps=1.58  $ clock taper
XCAP     ck_a        ck_n        VDD         VDD  sky130_fd_pr__pfet_01v8      w=1.00  l=0.15  ad=0.2900 as=0.2900 pd=2.58  ps=2.58  $ clock taper
XCBN     ck_b        ck_a        VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ clock taper
XCBP     ck_b        ck_a        VDD         VDD  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ clock taper
XCPN     ck_p        ck_b        VSS         VSS  sky130_fd_pr__nfet_01v8      w=1.60  l=0.15  ad=0.4640 as=0.4640 pd=3.78  ps=3.78  $ full-rate clock, 20 fF
XCPP     ck_p        ck_b        VDD         VDD  sky130_fd_pr__pfet_01v8      w=3.20  l=0.15  ad=0.9280 as=0.9280 pd=6.98  ps=6.98  $ full-rate clock, 20 fF

* ---------------------------------------------------------------- prescaler
* A thermometer shift register that divides by 2, 3 or 4.  It reloads when
* t3n is high, with t1 = m4 and t2 = m3, and shifts toward t3 otherwise, so
* t3n is high for exactly the last CK cycle of each slow cycle.
XT1P0    t1_p0       t3n         VDD         VDD  sky130_fd_pr__pfet_01v8      w=1.00  l=0.15  ad=0.2900 as=0.2900 pd=2.58  ps=2.58  $ wide, parallel pull-up
XT1P1    t1_p0       m4          VDD         VDD  sky130_fd_pr__pfet_01v8      w=1.00  l=0.15  ad=0.2900 as=0.2900 pd=2.58  ps=2.58  $ wide, parallel pull-up
XT1P2    t1_a        ck_p        t1_p0       VDD  sky130_fd_pr__pfet_01v8      w=1.00  l=0.15  ad=0.2900 as=0.2900 pd=2.58  ps=2.58  $ min L, full-rate clock
XT1N0    t1_a        t3n         t1_s0       VSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ 2-stack, full rate
XT1N1    t1_s0       m4          VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ 2-stack, full rate
XT1T0    t1_b        ck_p        VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ min L, full-rate clock
XT1T1    t1_b        t1_a        t1_s3       VSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ min L, full rate
XT1T2    t1_s3       ck_p        VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ min L, full-rate clock
XT1T3    t1n         t1_b        VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ min L, full rate
XT1T4    t1n         ck_p        t1_s4       VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min L, full-rate clock
XT1T5    t1_s4       t1_b        VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min L, full rate
XT2P0    t2_p0       t1n         VDD         VDD  sky130_fd_pr__pfet_01v8      w=1.00  l=0.15  ad=0.2900 as=0.2900 pd=2.58  ps=2.58  $ wide, stacked pull-up
XT2P1    t2_p1       t3          VDD         VDD  sky130_fd_pr__pfet_01v8      w=1.00  l=0.15  ad=0.2900 as=0.2900 pd=2.58  ps=2.58  $ wide, stacked pull-up
XT2P2    t2_p0       m3n         t2_p1       VDD  sky130_fd_pr__pfet_01v8      w=1.00  l=0.15  ad=0.2900 as=0.2900 pd=2.58  ps=2.58  $ wide, stacked pull-up
XT2P3    t2_a        ck_p        t2_p0       VDD  sky130_fd_pr__pfet_01v8      w=1.00  l=0.15  ad=0.2900 as=0.2900 pd=2.58  ps=2.58  $ min L, full-rate clock
XT2N0    t2_a        t1n         t2_s0       VSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ 2-stack, full rate
XT2N1    t2_s0       t3          VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ 2-stack, full rate
XT2N2    t2_s0       m3n         VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ 2-stack, full rate
XT2T0    t2_b        ck_p        VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ min L, full-rate clock
XT2T1    t2_b        t2_a        t2_s3       VSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ min L, full rate
XT2T2    t2_s3       ck_p        VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ min L, full-rate clock
XT2T3    t2          t2_b        VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ min L, full rate
XT2T4    t2          ck_p        t2_s4       VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min L, full-rate clock
XT2T5    t2_s4       t2_b        VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min L, full rate
XT3P0    t3_p0       t2          VDD         VDD  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  ad=0.3654 as=0.3654 pd=3.10  ps=3.10  $ 3-stack pull-up
XT3P1    t3_p1       t3n         t3_p0       VDD  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  ad=0.3654 as=0.3654 pd=3.10  ps=3.10  $ 3-stack pull-up
XT3P2    t3_a        ck_p        t3_p1       VDD  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  ad=0.3654 as=0.3654 pd=3.10  ps=3.10  $ min L, full-rate clock
XT3N0    t3_a        t2          VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ min L, full rate
XT3N1    t3_a        t3n         VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ min L, full rate
XT3T0    t3_b        ck_p        VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ min L, full-rate clock
XT3T1    t3_b        t3_a        t3_s3       VSS  sky130_fd_pr__nfet_01v8      w=1.00  l=0.15  ad=0.2900 as=0.2900 pd=2.58  ps=2.58  $ drives t3n's fan-out
XT3T2    t3_s3       ck_p        VSS         VSS  sky130_fd_pr__nfet_01v8      w=1.00  l=0.15  ad=0.2900 as=0.2900 pd=2.58  ps=2.58  $ drives t3n's fan-out
XT3T3    t3n         t3_b        VDD         VDD  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ drives t3n's fan-out
XT3T4    t3n         ck_p        t3_s4       VSS  sky130_fd_pr__nfet_01v8      w=1.00  l=0.15  ad=0.2900 as=0.2900 pd=2.58  ps=2.58  $ drives t3n's fan-out
XT3T5    t3_s4       t3_b        VSS         VSS  sky130_fd_pr__nfet_01v8      w=1.00  l=0.15  ad=0.2900 as=0.2900 pd=2.58  ps=2.58  $ drives t3n's fan-out

* t3n is never high for two cycles running, so it and the clocks made from it
* carry no dip.  The slow clock comes last, off t3n's load.
XTIN     t3          t3n         VSS         VSS  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15  ad=0.3654 as=0.3654 pd=3.10  ps=3.10  $ fast fall, times both marks
XTIP     t3          t3n         VDD         VDD  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  ad=0.3654 as=0.3654 pd=3.10  ps=3.10  $ full-rate return to t2
XHCN     hi_ck       t3          VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ clock of the high-phase flop
XHCP     hi_ck       t3          VDD         VDD  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  ad=0.3654 as=0.3654 pd=3.10  ps=3.10  $ clock of the high-phase flop
XSCN     slow_ck     hi_ck       VSS         VSS  sky130_fd_pr__nfet_01v8      w=1.00  l=0.15  ad=0.2900 as=0.2900 pd=2.58  ps=2.58  $ slow clock, 20 fF
XSCP     slow_ck     hi_ck       VDD         VDD  sky130_fd_pr__pfet_01v8      w=2.00  l=0.15  ad=0.5800 as=0.5800 pd=4.58  ps=4.58  $ slow clock, 20 fF

* ------------------------------------------------------------- slow counter
* A Johnson pair steps once a slow cycle through 3 (s0 = s1 = 0), 0, 1 and 2.
* hi is s1n taken as t3n rises and closes the loop, so the pair needs no
* inverter on a held output.  rst holds the pair in state 1.
XS0P0    s0_p0       hi          VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow rate
XS0P1    s0_p1       rst         s0_p0       VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow rate
XS0P2    s0_a        slow_ck     s0_p1       VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow clock
XS0N0    s0_a        hi          VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min, slow rate
XS0N1    s0_a        rst         VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min, slow rate
XS0T0    s0_b        slow_ck     VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min, slow clock
XS0T1    s0_b        s0_a        s0_s3       VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow rate
XS0T2    s0_s3       slow_ck     VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow clock
XS0T3    s0n         s0_b        VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow rate
XS0T4    s0n         slow_ck     s0_s4       VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow clock
XS0T5    s0_s4       s0_b        VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow rate
XS1P0    s1_p0       s0n         VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow rate
XS1P1    s1_p0       rst_n       VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow rate
XS1P2    s1_a        slow_ck     s1_p0       VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow clock
XS1N0    s1_a        s0n         s1_s0       VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min, slow rate
XS1N1    s1_s0       rst_n       VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min, slow rate
XS1T0    s1_b        slow_ck     VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min, slow clock
XS1T1    s1_b        s1_a        s1_s3       VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow rate
XS1T2    s1_s3       slow_ck     VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow clock
XS1T3    s1          s1_b        VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow rate
XS1T4    s1          slow_ck     s1_s4       VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow clock
XS1T5    s1_s4       s1_b        VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow rate

* hi is high from the last CK cycle of state 3 to the last CK cycle of
* state 1, the same edges that end those cycles in the prescaler.
XHIP0    hi_a        s1          hi_p0       VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow rate
XHIP1    hi_p0       hi_ck       VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow clock
XHIN0    hi_a        s1          VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min, slow rate
XHIT0    hi_b        hi_ck       VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow clock
XHIT1    hi_b        hi_a        hi_s3       VSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ fast fall, sets CKDIV
XHIT2    hi_s3       hi_ck       VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ fast fall, sets CKDIV
XHIT3    hi          hi_b        VDD         VDD  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ drives the CKDIV latch
XHIT4    hi          hi_ck       hi_s4       VSS  sky130_fd_pr__nfet_01v8      w=1.00  l=0.15  ad=0.2900 as=0.2900 pd=2.58  ps=2.58  $ drives the CKDIV latch
XHIT5    hi_s4       hi_b        VSS         VSS  sky130_fd_pr__nfet_01v8      w=1.00  l=0.15  ad=0.2900 as=0.2900 pd=2.58  ps=2.58  $ drives the CKDIV latch

* ------------------------------------------------------------ ratio decode
* The slow cycle after state j divides by 2 + e, e of 0..2, taken at the
* reload that ends state j.  State 0 takes 2*N1, states 1 and 2 take 2*N2,
* state 3 takes N0, and every state takes 2 at N = 16, which keeps the high
* phase (states 0 and 1) near half the count.
*
*   m4 = N4 + s0.N2 + s0n.s1n.N1
*   m3 = m4 + s0n.s1.N0
XS0IN    s0          s0n         VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static decode
XS0IP    s0          s0n         VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static decode
XS1IN    s1n         s1          VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static decode
XS1IP    s1n         s1          VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static decode
XM4P0    m4_p0       N4          VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static decode
XM4P1    m4_p1       s0          m4_p0       VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static decode
XM4P2    m4_p1       N2          m4_p0       VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static decode
XM4P3    m4n         s0n         m4_p1       VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static decode
XM4P4    m4n         s1n         m4_p1       VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static decode
XM4P5    m4n         N1          m4_p1       VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static decode
XM4N0    m4n         N4          VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static decode
XM4N1    m4n         s0          m4_s0       VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static decode
XM4N2    m4_s0       N2          VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static decode
XM4N3    m4n         s0n         m4_s1       VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static decode
XM4N4    m4_s1       s1n         m4_s2       VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static decode
XM4N5    m4_s2       N1          VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static decode
XM4IN    m4          m4n         VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static decode
XM4IP    m4          m4n         VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static decode
XM3P0    m3_p0       N4          VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static decode
XM3P1    m3_p1       s0          m3_p0       VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static decode
XM3P2    m3_p1       N2          m3_p0       VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static decode
XM3P3    m3n         s0n         m3_p1       VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static decode
XM3P4    m3_p2       s1n         m3_p1       VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static decode
XM3P5    m3_p2       N1          m3_p1       VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static decode
XM3P6    m3n         s1          m3_p2       VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static decode
XM3P7    m3n         N0          m3_p2       VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static decode
XM3N0    m3n         N4          VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static decode
XM3N1    m3n         s0          m3_s0       VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static decode
XM3N2    m3_s0       N2          VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static decode
XM3N3    m3n         s0n         m3_s1       VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static decode
XM3N4    m3_s1       s1n         m3_s2       VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static decode
XM3N5    m3_s2       N1          VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static decode
XM3N6    m3_s1       s1          m3_s3       VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static decode
XM3N7    m3_s3       N0          VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static decode

* ------------------------------------------------------- restart and enable
* Two-flop synchroniser on the slow clock.  RESTART comes from a register on
* the reference and lasts at least one count, so holding the pair in state 1
* only ever stretches a CKDIV period.
XR1P0    r1_a        RESTART     r1_p0       VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow rate
XR1P1    r1_p0       slow_ck     VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow clock
XR1N0    r1_a        RESTART     VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min, slow rate
XR1T0    r1_b        slow_ck     VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min, slow clock
XR1T1    r1_b        r1_a        r1_s3       VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow rate
XR1T2    r1_s3       slow_ck     VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow clock
XR1T3    r1n         r1_b        VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow rate
XR1T4    r1n         slow_ck     r1_s4       VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow clock
XR1T5    r1_s4       r1_b        VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow rate
XR2P0    r2_a        r1n         r2_p0       VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow rate
XR2P1    r2_p0       slow_ck     VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow clock
XR2N0    r2_a        r1n         VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min, slow rate
XR2T0    r2_b        slow_ck     VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min, slow clock
XR2T1    r2_b        r2_a        r2_s3       VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow rate
XR2T2    r2_s3       slow_ck     VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow clock
XR2T3    rst         r2_b        VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow rate
XR2T4    rst         slow_ck     r2_s4       VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow clock
XR2T5    r2_s4       r2_b        VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow rate
XRNN     rst_n       rst         VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static
XRNP     rst_n       rst         VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static

* INJ_EN is taken once a slow cycle and read only in the last CK cycle of
* state 3, so it enters as whole MARK pulses.
XINN     inj_n       INJ_EN      VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static
XINP     inj_n       INJ_EN      VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static
XENP0    en_a        inj_n       en_p0       VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow rate
XENP1    en_p0       slow_ck     VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow clock
XENN0    en_a        inj_n       VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min, slow rate
XENT0    en_b        slow_ck     VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ min, slow clock
XENT1    en_b        en_a        en_s3       VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow rate
XENT2    en_s3       slow_ck     VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow clock
XENT3    en          en_b        VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow rate
XENT4    en          slow_ck     en_s4       VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow clock
XENT5    en_s4       en_b        VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ min, slow rate

* ---------------------------------------------------------------- edge mark
* Both are t3n in state 3, two gates after it, so in the operating range
* they settle while CK is high.  near_mark opens the CKDIV latch ahead of hi, which comes from the
* slower t3n clock and then holds the high phase.
XMYP0    mark_y      s0n         VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static
XMYP1    mark_y      s1n         VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static
XMYP2    mark_y      en          VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static
XMYN0    mark_y      s0n         my_s0       VSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ 3-stack, static
XMYN1    my_s0       s1n         my_s1       VSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ 3-stack, static
XMYN2    my_s1       en          VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ 3-stack, static
XMDP0    md_p0       mark_y      VDD         VDD  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ 2-stack, rise after CK
XMDP1    mark_d      t3          md_p0       VDD  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ 2-stack, t3 last for speed
XMDN0    mark_d      mark_y      VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ fall not timed
XMDN1    mark_d      t3          VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ fall not timed
XNYP0    near_y      s0n         VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static
XNYP1    near_y      s1n         VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ static
XNYN0    near_y      s0n         ny_s0       VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ 2-stack, static
XNYN1    ny_s0       s1n         VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ 2-stack, static
XNMP0    nm_p0       near_y      VDD         VDD  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ 2-stack, rise after CK
XNMP1    near_mark   t3          nm_p0       VDD  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ 2-stack, t3 last for speed
XNMN0    near_mark   near_y      VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ fall not timed
XNMN1    near_mark   t3          VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ fall not timed

* ----------------------------------------------------------- output latches
* Open while CK is low.  Their inputs settle while CK is high, so CKDIV and
* MARK move once per edge, a latch delay after CK falls.  The keepers run on
* the delayed clock phases to stay off ck_n.
XDVP4    dv_p4       near_mark   VDD         VDD  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ 3-stack, sets the output fall
XDVP0    dv_p0       hi          dv_p4       VDD  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ 3-stack, sets the output fall
XDVP1    div_s       ck_a        dv_p0       VDD  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ 3-stack, sets the output fall
XDVN1    div_s       ck_n        dv_s0       VSS  sky130_fd_pr__nfet_01v8_lvt  w=2.40  l=0.15  ad=0.6960 as=0.6960 pd=5.38  ps=5.38  $ lvt, wide, fall after CK falls
XDVN0    dv_s0       hi          VSS         VSS  sky130_fd_pr__nfet_01v8_lvt  w=2.40  l=0.15  ad=0.6960 as=0.6960 pd=5.38  ps=5.38  $ lvt, wide, fall after CK falls
XDVN4    dv_s0       near_mark   VSS         VSS  sky130_fd_pr__nfet_01v8_lvt  w=2.40  l=0.15  ad=0.6960 as=0.6960 pd=5.38  ps=5.38  $ lvt, wide, fall after CK falls
XDVP2    dv_p2       CKDIV       VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.30  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ weak keeper, long L
XDVP3    div_s       ck_b        dv_p2       VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.30  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ weak keeper, long L
XDVN3    div_s       ck_a        dv_s2       VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.30  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ weak keeper, long L
XDVN2    dv_s2       CKDIV       VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.30  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ weak keeper, long L
XDVON    CKDIV       div_s       VSS         VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.80  l=0.15  ad=0.2320 as=0.2320 pd=2.18  ps=2.18  $ lvt, small, fall not timed
XDVOP    CKDIV       div_s       VDD         VDD  sky130_fd_pr__pfet_01v8      w=5.20  l=0.15  ad=1.5080 as=1.5080 pd=10.98 ps=10.98 $ wide, fast output rise
XMKP0    mk_p0       mark_d      VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ sets the output fall
XMKP1    mark_s      ck_a        mk_p0       VDD  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ sets the output fall
XMKN1    mark_s      ck_n        mk_s0       VSS  sky130_fd_pr__nfet_01v8_lvt  w=1.60  l=0.15  ad=0.4640 as=0.4640 pd=3.78  ps=3.78  $ lvt, wide, fall after CK falls
XMKN0    mk_s0       mark_d      VSS         VSS  sky130_fd_pr__nfet_01v8_lvt  w=1.60  l=0.15  ad=0.4640 as=0.4640 pd=3.78  ps=3.78  $ lvt, wide, fall after CK falls
XMKP2    mk_p2       MARK        VDD         VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.30  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ weak keeper, long L
XMKP3    mark_s      ck_b        mk_p2       VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.30  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ weak keeper, long L
XMKN3    mark_s      ck_a        mk_s2       VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.30  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ weak keeper, long L
XMKN2    mk_s2       MARK        VSS         VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.30  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ weak keeper, long L
XMKON    MARK        mark_s      VSS         VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.60  l=0.15  ad=0.1740 as=0.1740 pd=1.78  ps=1.78  $ lvt, small, fall not timed
XMKOP    MARK        mark_s      VDD         VDD  sky130_fd_pr__pfet_01v8      w=3.00  l=0.15  ad=0.8700 as=0.8700 pd=6.58  ps=6.58  $ wide, fast output rise

* -------------------------------------------------------------------- wires
* Series-stack nodes are shared diffusion and carry no wire load.
CW_ck_n           ck_n           VSS  2.0f $ wire
CW_ck_a           ck_a           VSS  2.0f $ wire
CW_ck_b           ck_b           VSS  2.0f $ wire
CW_ck_p           ck_p           VSS  5.0f $ wire
CW_t1_a           t1_a           VSS  2.0f $ wire
CW_t1_b           t1_b           VSS  2.0f $ wire
CW_t1n            t1n            VSS  2.0f $ wire
CW_t2_a           t2_a           VSS  2.0f $ wire
CW_t2_b           t2_b           VSS  2.0f $ wire
CW_t2             t2             VSS  2.0f $ wire
CW_t3_a           t3_a           VSS  2.0f $ wire
CW_t3_b           t3_b           VSS  2.0f $ wire
CW_t3n            t3n            VSS  3.0f $ wire
CW_t3             t3             VSS  2.0f $ wire
CW_slow_ck        slow_ck        VSS  5.0f $ wire
CW_hi_ck          hi_ck          VSS  2.0f $ wire
CW_s0_a           s0_a           VSS  2.0f $ wire
CW_s0_b           s0_b           VSS  2.0f $ wire
CW_s0n            s0n            VSS  2.0f $ wire
CW_s1_a           s1_a           VSS  2.0f $ wire
CW_s1_b           s1_b           VSS  2.0f $ wire
CW_s1             s1             VSS  2.0f $ wire
CW_hi_a           hi_a           VSS  2.0f $ wire
CW_hi_b           hi_b           VSS  2.0f $ wire
CW_hi             hi             VSS  2.0f $ wire
CW_s0             s0             VSS  2.0f $ wire
CW_s1n            s1n            VSS  2.0f $ wire
CW_m4n            m4n            VSS  2.0f $ wire
CW_m4             m4             VSS  2.0f $ wire
CW_m3n            m3n            VSS  2.0f $ wire
CW_r1_a           r1_a           VSS  2.0f $ wire
CW_r1_b           r1_b           VSS  2.0f $ wire
CW_r1n            r1n            VSS  2.0f $ wire
CW_r2_a           r2_a           VSS  2.0f $ wire
CW_r2_b           r2_b           VSS  2.0f $ wire
CW_rst            rst            VSS  2.0f $ wire
CW_rst_n          rst_n          VSS  2.0f $ wire
CW_inj_n          inj_n          VSS  2.0f $ wire
CW_en_a           en_a           VSS  2.0f $ wire
CW_en_b           en_b           VSS  2.0f $ wire
CW_en             en             VSS  2.0f $ wire
CW_mark_y         mark_y         VSS  2.0f $ wire
CW_near_y         near_y         VSS  2.0f $ wire
CW_near_mark      near_mark      VSS  2.0f $ wire
CW_mark_d         mark_d         VSS  2.0f $ wire
CW_div_s          div_s          VSS  2.0f $ wire
CW_mark_s         mark_s         VSS  2.0f $ wire

.ends crisp_div
