* ==============================================================================
* crisp_bbpd.spice -- TSPC bang-bang phase detector, static output
* ==============================================================================

.subckt crisp_bbpd REFD EDGE BB VDD VSS

* ---------------------------------------------------------------- data buffer
* Both inverters are skewed toward EDGE's rise, the only timed edge. The
* buffer delay centers the decision threshold on REFD's 50 % crossing.
XMP1  edge_bar  EDGE      VDD       VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, untimed edge
XMN1  edge_bar  EDGE      VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.10 l=0.15 ad=0.3190 as=0.3190 pd=2.78 ps=2.78  $ timed edge, sets offset
XMP2  edge_int  edge_bar  VDD       VDD  sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08  $ timed edge, sets offset
XMN2  edge_int  edge_bar  VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, untimed edge

* ---------------------------------------------------------------- sampling latch
XMP3  data_mid  edge_int  VDD       VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, recovers in 10 ns
XMP4  data_bar  REFD      data_mid  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, light REFD load
XMN3  data_bar  edge_int  VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ sampling edge

* ---------------------------------------------------------------- evaluation
XMP5  eval      REFD      VDD       VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ precharge
XMN4  eval      data_bar  eval_mid  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ fast discharge, aperture
XMN5  eval_mid  REFD      VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ fast discharge, aperture

* ---------------------------------------------------------------- regeneration
* The eval keepers are driven from sense, which is low whenever eval is
* precharged. Every decision therefore starts from the same state, and the
* previous BB cannot shift the threshold. The data_bar device sits next to
* the supply to avoid dumping keep_mid onto a discharged eval when EDGE
* rises late.
XMP6  sense     eval      VDD       VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, light eval load
XMN6  sense     eval      VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, light eval load
XMP7  keep_mid  data_bar  VDD       VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, off while evaluating
XMP8  eval      sense     keep_mid  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, holds a 1
XMN7  eval      sense     eval_mid  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, holds a 0

* ---------------------------------------------------------------- output latch
* The hold pull-down returns through out_mid. It is cut off together with
* XMN9 and cannot fight XMP9 when a 0 is decided.
XMP9  bb_bar    eval      VDD       VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ clock-to-BB fall
XMN8  bb_bar    REFD      out_mid   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ clock-to-BB rise
XMN9  out_mid   eval      VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ clock-to-BB rise
XMP10 BB        bb_bar    VDD       VDD  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ 4 fF logic load
XMN10 BB        bb_bar    VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ 4 fF logic load
XMP11 bb_bar    BB        VDD       VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak hold, overridden
XMN11 bb_bar    BB        out_mid   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak hold, overridden

* ---------------------------------------------------------------- wire
C1    edge_bar  VSS  2f  $ wire
C2    edge_int  VSS  2f  $ wire
C3    data_mid  VSS  2f  $ wire
C4    data_bar  VSS  2f  $ wire
C5    eval      VSS  2f  $ wire
C6    eval_mid  VSS  2f  $ wire
C7    sense     VSS  2f  $ wire
C8    keep_mid  VSS  2f  $ wire
C9    bb_bar    VSS  2f  $ wire
C10   out_mid   VSS  2f  $ wire

.ends crisp_bbpd
