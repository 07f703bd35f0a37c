* ==============================================================================
* crisp_dtc.spice -- 7-bit reference delay trim for the detector
* ==============================================================================

.subckt crisp_dtc REF D0 D1 D2 D3 D4 D5 D6 REFD VDD VSS

* ---------------------------------------------------------------- delay stage
* REFD rises on the fall of N1, so the pull-down sets the LSB and the pull-up
* only has to restore N1 within the low half of the reference period.
XMN1  N1    REF  VSS VSS sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58 ps=7.58                $ min L for REF load, LSB 3.7 ps at ss_hot
XMP1  N1    REF  VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58                $ N1 within 0.5 mV of VDD by the next edge

* ---------------------------------------------------------------- output
XMN2  REFD  N1   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                $ min L, N1 is slow already
XMP2  REFD  N1   VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94                $ drives the detector clock

* ---------------------------------------------------------------- load bank
* Each load is a PMOS with source and drain on N1.  A low gate inverts its
* channel while N1 is above |Vtp|, which covers the falling edge down to the
* REFD threshold.  A high gate leaves only junction and overlap capacitance.
* Every bit repeats one unit by m so that the weights stay exact, and mult
* repeats m because the kit's mismatch term reads mult, not m.
XMC0  N1    G0   N1  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ unit, long L for the on/off ratio
XMC1  N1    G1   N1  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2  mult=2   $ 2 units
XMC2  N1    G2   N1  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4  mult=4   $ 4 units
XMC3  N1    G3   N1  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8  mult=8   $ 8 units
XMC4  N1    G4   N1  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16  $ 16 units
XMC5  N1    G5   N1  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32  $ 32 units
XMC6  N1    G6   N1  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64  $ 64 units

* ---------------------------------------------------------------- bit drivers
* One inverter per unit load, so the charge kicked back on each edge lifts
* every gate net by the same amount and the binary weights hold.
XMND0 G0    D0   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ min L, holds G0 under the kick
XMPD0 G0    D0   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ off state, overlap kick only
XMND1 G1    D1   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2  mult=2   $ per unit
XMPD1 G1    D1   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2  mult=2   $ per unit
XMND2 G2    D2   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4  mult=4   $ per unit
XMPD2 G2    D2   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4  mult=4   $ per unit
XMND3 G3    D3   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8  mult=8   $ per unit
XMPD3 G3    D3   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8  mult=8   $ per unit
XMND4 G4    D4   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16  $ per unit
XMPD4 G4    D4   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16  $ per unit
XMND5 G5    D5   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32  $ per unit
XMPD5 G5    D5   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32  $ per unit
XMND6 G6    D6   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64  $ per unit
XMPD6 G6    D6   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64  $ per unit

* ---------------------------------------------------------------- wiring
CW1   N1    VSS  10f  $ wire
CWG0  G0    VSS  2f   $ wire
CWG1  G1    VSS  2f   $ wire
CWG2  G2    VSS  2f   $ wire
CWG3  G3    VSS  2f   $ wire
CWG4  G4    VSS  3f   $ wire
CWG5  G5    VSS  6f   $ wire
CWG6  G6    VSS  12f  $ wire

.ends crisp_dtc
