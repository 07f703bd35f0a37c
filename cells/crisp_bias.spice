* ==============================================================================
* crisp_bias.spice -- beta-multiplier bias current for the ring DCO
* ==============================================================================

.subckt crisp_bias EN IB VDD VSS

* ---------------------------------------------------------------- enable
XMPE  ENB EN  VDD VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.3        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ 2x min L, static
XMNE  ENB EN  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.3        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ 2x min L, static
XMPD  PG  EN  VDD VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.3        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ parks core gates at VDD
XMPF  PF  EN  VDD VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.3        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ parks output gate at VDD
XMND  NB  ENB VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.3        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ parks NMOS gates at VSS

* ---------------------------------------------------------------- core
XMP1  PG  PG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16   l=4          ad=4.64   as=4.64   pd=32.58  ps=32.58  $ long L, flicker and supply rejection
XMP2  NB  PG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16   l=4          ad=4.64   as=4.64   pd=32.58  ps=32.58  $ matches XMP1
XMN1  NB  NB  VSS VSS sky130_fd_pr__nfet_01v8     w=4    l=4          ad=1.16   as=1.16   pd=8.58   ps=8.58   $ strong inversion, flat over corners
XMN2  PG  NB  NR  VSS sky130_fd_pr__nfet_01v8     w=16   l=4   nf=4   ad=2.32   as=3.48   pd=17.16  ps=25.74  $ K = 4, fingers as XMN1
* XR1 is res_high_po.  The res_xhigh_po model loses its temperature
* coefficient in ngspice, so a core built on it could not be checked over
* temperature.
XR1   NR  VSS VSS     sky130_fd_pr__res_high_po   w=1.41 l=36                                                   $ sets 20 uA at tt

* ---------------------------------------------------------------- filter
* The core's noise is about six times the output device's own, so the output
* gate is fed through a 50 kHz low-pass.  A replica branch drives the filter
* node until the timer below runs out, because the core alone would take
* microseconds to charge the filter capacitor.
XR2   PG  PF  VSS     sky130_fd_pr__res_xhigh_po  w=0.69 l=110                                                  $ about 350 kohm
XMC1  VDD PF  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20   l=20         ad=5.8    as=5.8    pd=40.58  ps=40.58  $ 3 pF to VDD, holds VSG of XMP3
XMC2  VDD PF  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20   l=20         ad=5.8    as=5.8    pd=40.58  ps=40.58  $ 3 pF
XMC3  VDD PF  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20   l=20         ad=5.8    as=5.8    pd=40.58  ps=40.58  $ 3 pF

* ---------------------------------------------------------------- precharge
XMP4  HX  HX  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64   l=4   nf=4   ad=9.28   as=13.92  pd=65.16  ps=97.74  $ 4x replica of XMP3, fast charge
XMN4  HX  SWB NS  VSS sky130_fd_pr__nfet_01v8     w=8    l=0.15       ad=2.32   as=2.32   pd=16.58  ps=16.58  $ min L, on the drain side so it does not degenerate XMN3
XMN3  NS  NB  VSS VSS sky130_fd_pr__nfet_01v8     w=16   l=4   nf=4   ad=2.32   as=3.48   pd=17.16  ps=25.74  $ 4x replica of XMN1
XMSW  PF  SW  HX  VDD sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35       ad=2.32   as=2.32   pd=16.58  ps=16.58  $ min L for low on-resistance

* ---------------------------------------------------------------- timer
* XMTV passes the timer current only when VDD exceeds NB by a threshold
* (about 1.5 V in all), so a slow supply ramp cannot run the timer out before
* the core regulates.  The switch opens before the replica current is cut,
* because the other order lets XMP4 pull the filter node towards VDD.
XMT1  TX  PG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5  l=4          ad=0.145  as=0.145  pd=1.58   ps=1.58   $ 1/32 of the core current
XMTV  TM  NB  TX  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1          ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ narrow, so it needs real overdrive
XMT2  TM  ENB VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.3        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ reset while disabled
XMT3  VSS TM  VSS VSS sky130_fd_pr__pfet_01v8     w=12   l=8          ad=3.48   as=3.48   pd=24.58  ps=24.58  $ 0.7 pF in accumulation, to VSS so the timer ignores a supply ramp
XMT4  TMB TM  VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=1          ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long L limits crowbar on the slow ramp
XMT5  TMB TM  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1          ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long L limits crowbar on the slow ramp
XMT6  SW  TMB VDD VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.3        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ 2x min L, static
XMT7  SW  TMB VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.3        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ 2x min L, static
XMT8  SWB SW  VDD VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.3        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ 2x min L, static
XMT9  SWB SW  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.3        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ 2x min L, static

* ---------------------------------------------------------------- output
XMP3  IB  PF  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16   l=4          ad=4.64   as=4.64   pd=32.58  ps=32.58  $ 1:1 with XMP1, Vov near 0.3 V for low gm

* ---------------------------------------------------------------- start-up
XMS1  PG  SU  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1          ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ pulls the mirror on from the zero state
XMS2  SU  NB  VSS VSS sky130_fd_pr__nfet_01v8     w=2    l=1          ad=0.58   as=0.58   pd=4.58   ps=4.58   $ senses core current
XMS3  SU  ENB VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20         ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak pull-up, under 1 uA
XMS4  SU  ENB VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.3        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds start-up off when disabled

* ---------------------------------------------------------------- wiring
CW1   ENB VSS 3f $ wire
CW2   PG  VSS 8f $ wire
CW3   PF  VSS 6f $ wire
CW4   NB  VSS 5f $ wire
CW5   NR  VSS 2f $ wire
CW6   SU  VSS 2f $ wire
CW7   TM  VSS 2f $ wire
CW8   TMB VSS 2f $ wire
CW9   SW  VSS 3f $ wire
CW10  SWB VSS 2f $ wire
CW11  HX  VSS 4f $ wire
CW12  NS  VSS 2f $ wire
CW13  TX  VSS 2f $ wire

.ends crisp_bias
