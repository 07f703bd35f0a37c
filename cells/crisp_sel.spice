* ==============================================================================
* crisp_sel.spice -- injection window select latch
* ==============================================================================

.subckt crisp_sel MARK CK F ADMIT SEL SELB VDD VSS

* Minimum length throughout: every gate is on a timed path, and no ring edge is
* timed here except after a time-out, so flicker does not matter.

* ------------------------------------------------------------------ set pulse
* Set lasts from MARK's rise to the end of three inverter delays, which
* outlasts the latch's flip, so a MARK that stays high never holds the window.
XMP1   md1   MARK  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26  $ min, pulse length
XMN1   md1   MARK  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42  $ min, pulse length
XMP2   md2   md1   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26  $ min, pulse length
XMN2   md2   md1   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42  $ min, pulse length
XMP3   mdb   md2   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26  $ min, pulse length
XMN3   mdb   md2   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42  $ min, pulse length

* Reset is the third input, so set can never act while reset is asserted.
XMP4   sn    MARK  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26  $ pulse end is untimed
XMP5   sn    mdb   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26  $ pulse end is untimed
XMP6   sn    rn    VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26  $ pulse end is untimed
XMN4   sn    MARK  sn1   VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.870  as=0.870  pd=6.58   ps=6.58  $ 3-stack, set path speed
XMN5   sn1   mdb   sn2   VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.870  as=0.870  pd=6.58   ps=6.58  $ 3-stack, set path speed
XMN6   sn2   rn    VSS   VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.870  as=0.870  pd=6.58   ps=6.58  $ 3-stack, set path speed

* ------------------------------------------------------------------ latch
* SEL is the latch output itself and SELB follows it through one inverter, so
* SEL leads SELB on both edges. Set then passes through SEL and SELB both high,
* where F still holds CK low, and reset through both low while F is low, where
* the ring path already pulls CK high. Neither state floats or glitches CK.
XMP7   SEL   sn    VDD   VDD  sky130_fd_pr__pfet_01v8  w=8     l=0.15  ad=2.320  as=2.320  pd=16.58  ps=16.58  $ SEL rise, mux gates
XMP8   SEL   qb    VDD   VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.290  as=0.290  pd=2.58   ps=2.58  $ holds SEL only
XMN7   SEL   qb    sl1   VSS  sky130_fd_pr__nfet_01v8  w=8     l=0.15  ad=2.320  as=2.320  pd=16.58  ps=16.58  $ 2-stack, SEL fall
XMN8   sl1   sn    VSS   VSS  sky130_fd_pr__nfet_01v8  w=8     l=0.15  ad=2.320  as=2.320  pd=16.58  ps=16.58  $ 2-stack, SEL fall
XMP9   qb    rn    VDD   VDD  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.160  as=1.160  pd=8.58   ps=8.58  $ reset path speed
XMP10  qb    SEL   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26  $ min, keeps SEL load low
XMN9   qb    SEL   ql1   VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.290  as=0.290  pd=2.58   ps=2.58  $ 2-stack, holds set
XMN10  ql1   rn    VSS   VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.290  as=0.290  pd=2.58   ps=2.58  $ 2-stack, holds set

XMP11  SELB  SEL   VDD   VDD  sky130_fd_pr__pfet_01v8  w=5     l=0.15  ad=1.450  as=1.450  pd=10.58  ps=10.58  $ SELB rise before F rises
XMN11  SELB  SEL   VSS   VSS  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  ad=0.725  as=0.725  pd=5.58   ps=5.58  $ SELB fall is untimed

* ------------------------------------------------------------------ reset
* Reset while F is low and either CK is high (the ring agrees with the
* injected edge) or ADMIT is high again. The DCO raises ADMIT at the time-out,
* and F has fallen by then, so a lost reference closes the window there.
XMP12  ckb   CK    VDD   VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.290  as=0.290  pd=2.58   ps=2.58  $ small, CK load
XMN12  ckb   CK    VSS   VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.290  as=0.290  pd=2.58   ps=2.58  $ ckb falls early on CK's rise
XMP13  adb   ADMIT VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26  $ min, ADMIT load
XMN13  adb   ADMIT VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42  $ min, ADMIT load

XMN15  r     F     VSS   VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.290  as=0.290  pd=2.58   ps=2.58  $ release, F load
XMN16  r     ckb   r1    VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.290  as=0.290  pd=2.58   ps=2.58  $ release, 2-stack
XMN17  r1    adb   VSS   VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.290  as=0.290  pd=2.58   ps=2.58  $ release, 2-stack
XMP15  r2    ckb   VDD   VDD  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.870  as=0.870  pd=6.58   ps=6.58   $ 2-stack, reset path speed
XMP16  r2    adb   VDD   VDD  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.870  as=0.870  pd=6.58   ps=6.58   $ 2-stack, time-out
XMP17  r     F     r2    VDD  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.870  as=0.870  pd=6.58   ps=6.58   $ 2-stack, F load

XMP19  rn    r     VDD   VDD  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.870  as=0.870  pd=6.58   ps=6.58  $ release before MARK
XMN19  rn    r     VSS   VSS  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  ad=0.725  as=0.725  pd=5.58   ps=5.58  $ reset path speed

* ------------------------------------------------------------------ wire
Cw1    md1   VSS   2f  $ wire
Cw2    md2   VSS   2f  $ wire
Cw3    mdb   VSS   2f  $ wire
Cw4    sn    VSS   3f  $ wire
Cw5    qb    VSS   2f  $ wire
Cw6    ckb   VSS   2f  $ wire
Cw7    adb   VSS   2f  $ wire
Cw8    r1    VSS   2f  $ wire
Cw9    r     VSS   2f  $ wire
Cw10   rn    VSS   3f  $ wire
Cw11   SEL   VSS   3f  $ wire
Cw12   SELB  VSS   3f  $ wire

.ends crisp_sel
