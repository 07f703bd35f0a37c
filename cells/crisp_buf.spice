* ==============================================================================
* crisp_buf.spice -- two-inverter clock buffer into the serializer
* ==============================================================================

.subckt crisp_buf CK CLKOUT VDD VSS

* ---------------------------------------------------------------- input stage
* Minimum length on purpose. At twice minimum the 3 fF CK load allows only half
* the width, and the slow N1 edge then skews the duty cycle by over 100 ps.
XMN1  N1     CK  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ CK load 2.7 fF with XMP1
XMP1  N1     CK  VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ ratio sets duty distortion near zero

* ---------------------------------------------------------------- output stage
XMN2  CLKOUT N1  VSS VSS sky130_fd_pr__nfet_01v8 w=2.8  l=0.15 nf=2 ad=0.406  as=0.812  pd=3.38 ps=6.76  $ 20-80% fall near 65 ps into 50 fF
XMP2  CLKOUT N1  VDD VDD sky130_fd_pr__pfet_01v8 w=7.2  l=0.15 nf=4 ad=1.044  as=1.566  pd=8.36 ps=12.54 $ rise within 8 ps of the fall at tt

* ---------------------------------------------------------------- wiring
CW1   N1     VSS 2f $ wire

.ends crisp_buf
