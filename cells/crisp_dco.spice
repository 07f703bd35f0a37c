* ==============================================================================
* crisp_dco.spice -- three-stage ring DCO with injection mux
* ==============================================================================

.subckt crisp_dco REF SEL SELB B0 B1 B2 B3 B4 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ L0 L1 L2 L3 L4 L5 IB CKDIV CK F EDGE ADMIT VDD VSS

* ------------------------------------------------------------------ bias mirror
* IB sets 0.5 uA a device. PMOS sources feed the VN diode with the base
* current and the fine DAC, and the VP diode copies VN, so every starve
* finger conducts a diode finger's current. The diodes have eight (VN) and
* six (VP) fingers and as many times the current, which keeps both lines fast
* enough to follow a code step within a ring cycle.
XNIB     IB     IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58   m=40  $ long L, mirror match
XNPB     PB     IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58   m=16  $ 8 uA into PB
XPB      rb     PB     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58   m=16  $ source reference, as a unit device
XPBR     PB     PC     rb     VDD  sky130_fd_pr__pfet_01v8 w=1      l=0.3   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=4   $ cascodes at a cell's current density
XNPC     PC     IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58   m=2   $ 1 uA into PC
XPC      PC     PC     VDD    VDD  sky130_fd_pr__pfet_01v8 w=1      l=4     ad=0.29    as=0.29    pd=2.58   ps=2.58   m=2   $ weak, leaves 0.1 to 0.2 V on the sources at ss_hot
XDC      VDD    PC     VDD    VDD  sky130_fd_pr__pfet_01v8 w=10     l=20    ad=2.9     as=2.9     pd=20.58  ps=20.58        $ 2 pF, holds PC against VN through XPBC
* The LSB devices carry a 66th of a unit rather than a 64th, so the code
* rises by 1.3 to 1.6 LSB at every segment carry and stays monotonic against
* a few percent of error between the two paths.
XNPL     PL     IB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1      l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58   m=8   $ one unit
XPL      rl     PL     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58   m=66  $ one unit over 66 devices
XPLR     PL     PC     rl     VDD  sky130_fd_pr__pfet_01v8 w=1      l=0.3   ad=0.29    as=0.29    pd=2.58   ps=2.58         $ cascode, sets the LSB cells' density
XPBASE   base   PB     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58   m=448 $ base current, 56 units
XPBC     VN     PC     base   VDD  sky130_fd_pr__pfet_01v8 w=5      l=0.3   ad=1.45    as=1.45    pd=10.58  ps=10.58  m=40  $ cascode, 0.15 V at ss_hot
* The diodes sit behind copies of the switch drop (one finger's share of a
* stage switch), so the starve fingers match them while their switch is on.
XND      VN     VN     nd     VSS  sky130_fd_pr__nfet_01v8 w=0.45   l=0.15  ad=0.1305  as=0.1305  pd=1.48   ps=1.48   m=8   $ eight starve fingers
XNDS     nd     VDD    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.429  l=0.15  ad=0.1244  as=0.1244  pd=1.438  ps=1.438  m=8   $ finger share of the switch
XNP      VP     VN     np     VSS  sky130_fd_pr__nfet_01v8 w=0.45   l=0.15  ad=0.1305  as=0.1305  pd=1.48   ps=1.48   m=6   $ six starve fingers
XNPS     np     VDD    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.429  l=0.15  ad=0.1244  as=0.1244  pd=1.438  ps=1.438  m=6   $ finger share of the switch
XPD      VP     VP     pd     VDD  sky130_fd_pr__pfet_01v8 w=0.7    l=0.15  ad=0.203   as=0.203   pd=1.98   ps=1.98   m=6   $ six starve fingers
XPDS     pd     VSS    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1.071  l=0.15  ad=0.3106  as=0.3106  pd=2.722  ps=2.722  m=6   $ finger share of the switch
XDP      VDD    VP     VDD    VDD  sky130_fd_pr__pfet_01v8 w=5      l=1.11  ad=1.45    as=1.45    pd=10.58  ps=10.58        $ 50 fF, cuts the kickback on VP by a third

* ------------------------------------------------------------- fine DAC current
* Every cell steers its current into VN or into a dump device, behind a
* cascode, so neither PB, PL nor the cell's own source moves when a line
* switches. The dump holds the cascode drain near VN to keep the charge it
* brings into VN small.
XUT1     ut1    PB     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58   m=8   $ one unit, 64 LSB
XCT1     ct1    PC     ut1    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.3   ad=0.58    as=0.58    pd=4.58   ps=4.58         $ cascode, 0.15 V on the unit at ss_hot
XPT1     nt1    T1     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XNT1     nt1    T1     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XST1     VN     nt1    ct1    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, switch
XDT1     VSS    T1     ct1    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ long L, dump near VN
XUT2     ut2    PB     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58   m=8   $ one unit, 64 LSB
XCT2     ct2    PC     ut2    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.3   ad=0.58    as=0.58    pd=4.58   ps=4.58         $ cascode, 0.15 V on the unit at ss_hot
XPT2     nt2    T2     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XNT2     nt2    T2     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XST2     VN     nt2    ct2    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, switch
XDT2     VSS    T2     ct2    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ long L, dump near VN
XUT3     ut3    PB     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58   m=8   $ one unit, 64 LSB
XCT3     ct3    PC     ut3    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.3   ad=0.58    as=0.58    pd=4.58   ps=4.58         $ cascode, 0.15 V on the unit at ss_hot
XPT3     nt3    T3     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XNT3     nt3    T3     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XST3     VN     nt3    ct3    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, switch
XDT3     VSS    T3     ct3    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ long L, dump near VN
XUT4     ut4    PB     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58   m=8   $ one unit, 64 LSB
XCT4     ct4    PC     ut4    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.3   ad=0.58    as=0.58    pd=4.58   ps=4.58         $ cascode, 0.15 V on the unit at ss_hot
XPT4     nt4    T4     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XNT4     nt4    T4     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XST4     VN     nt4    ct4    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, switch
XDT4     VSS    T4     ct4    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ long L, dump near VN
XUT5     ut5    PB     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58   m=8   $ one unit, 64 LSB
XCT5     ct5    PC     ut5    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.3   ad=0.58    as=0.58    pd=4.58   ps=4.58         $ cascode, 0.15 V on the unit at ss_hot
XPT5     nt5    T5     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XNT5     nt5    T5     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XST5     VN     nt5    ct5    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, switch
XDT5     VSS    T5     ct5    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ long L, dump near VN
XUT6     ut6    PB     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58   m=8   $ one unit, 64 LSB
XCT6     ct6    PC     ut6    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.3   ad=0.58    as=0.58    pd=4.58   ps=4.58         $ cascode, 0.15 V on the unit at ss_hot
XPT6     nt6    T6     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XNT6     nt6    T6     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XST6     VN     nt6    ct6    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, switch
XDT6     VSS    T6     ct6    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ long L, dump near VN
XUT7     ut7    PB     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58   m=8   $ one unit, 64 LSB
XCT7     ct7    PC     ut7    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.3   ad=0.58    as=0.58    pd=4.58   ps=4.58         $ cascode, 0.15 V on the unit at ss_hot
XPT7     nt7    T7     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XNT7     nt7    T7     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XST7     VN     nt7    ct7    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, switch
XDT7     VSS    T7     ct7    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ long L, dump near VN
XUT8     ut8    PB     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58   m=8   $ one unit, 64 LSB
XCT8     ct8    PC     ut8    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.3   ad=0.58    as=0.58    pd=4.58   ps=4.58         $ cascode, 0.15 V on the unit at ss_hot
XPT8     nt8    T8     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XNT8     nt8    T8     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XST8     VN     nt8    ct8    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, switch
XDT8     VSS    T8     ct8    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ long L, dump near VN
XUT9     ut9    PB     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58   m=8   $ one unit, 64 LSB
XCT9     ct9    PC     ut9    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.3   ad=0.58    as=0.58    pd=4.58   ps=4.58         $ cascode, 0.15 V on the unit at ss_hot
XPT9     nt9    T9     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XNT9     nt9    T9     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XST9     VN     nt9    ct9    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, switch
XDT9     VSS    T9     ct9    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ long L, dump near VN
XUT10    ut10   PB     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58   m=8   $ one unit, 64 LSB
XCT10    ct10   PC     ut10   VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.3   ad=0.58    as=0.58    pd=4.58   ps=4.58         $ cascode, 0.15 V on the unit at ss_hot
XPT10    nt10   T10    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XNT10    nt10   T10    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XST10    VN     nt10   ct10   VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, switch
XDT10    VSS    T10    ct10   VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ long L, dump near VN
XUT11    ut11   PB     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58   m=8   $ one unit, 64 LSB
XCT11    ct11   PC     ut11   VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.3   ad=0.58    as=0.58    pd=4.58   ps=4.58         $ cascode, 0.15 V on the unit at ss_hot
XPT11    nt11   T11    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XNT11    nt11   T11    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XST11    VN     nt11   ct11   VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, switch
XDT11    VSS    T11    ct11   VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ long L, dump near VN
XUT12    ut12   PB     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58   m=8   $ one unit, 64 LSB
XCT12    ct12   PC     ut12   VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.3   ad=0.58    as=0.58    pd=4.58   ps=4.58         $ cascode, 0.15 V on the unit at ss_hot
XPT12    nt12   T12    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XNT12    nt12   T12    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XST12    VN     nt12   ct12   VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, switch
XDT12    VSS    T12    ct12   VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ long L, dump near VN
XUT13    ut13   PB     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58   m=8   $ one unit, 64 LSB
XCT13    ct13   PC     ut13   VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.3   ad=0.58    as=0.58    pd=4.58   ps=4.58         $ cascode, 0.15 V on the unit at ss_hot
XPT13    nt13   T13    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XNT13    nt13   T13    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XST13    VN     nt13   ct13   VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, switch
XDT13    VSS    T13    ct13   VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ long L, dump near VN
XUT14    ut14   PB     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58   m=8   $ one unit, 64 LSB
XCT14    ct14   PC     ut14   VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.3   ad=0.58    as=0.58    pd=4.58   ps=4.58         $ cascode, 0.15 V on the unit at ss_hot
XPT14    nt14   T14    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XNT14    nt14   T14    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XST14    VN     nt14   ct14   VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, switch
XDT14    VSS    T14    ct14   VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ long L, dump near VN
XUT15    ut15   PB     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58   m=8   $ one unit, 64 LSB
XCT15    ct15   PC     ut15   VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.3   ad=0.58    as=0.58    pd=4.58   ps=4.58         $ cascode, 0.15 V on the unit at ss_hot
XPT15    nt15   T15    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XNT15    nt15   T15    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XST15    VN     nt15   ct15   VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, switch
XDT15    VSS    T15    ct15   VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ long L, dump near VN
XUL0     ul0    PL     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58         $ 1 LSB
XCL0     cl0    PC     ul0    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=8     ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ cascode, density of XPLR's
XPL0     nl0    L0     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XNL0     nl0    L0     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XSL0     VN     nl0    cl0    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, switch
XDL0     VSS    L0     cl0    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ long L, dump near VN
XUL1     ul1    PL     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58   m=2   $ 2 LSB
XCL1     cl1    PC     ul1    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=4     ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ cascode, density of XPLR's
XPL1     nl1    L1     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XNL1     nl1    L1     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XSL1     VN     nl1    cl1    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, switch
XDL1     VSS    L1     cl1    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ long L, dump near VN
XUL2     ul2    PL     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58   m=4   $ 4 LSB
XCL2     cl2    PC     ul2    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=2     ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ cascode, density of XPLR's
XPL2     nl2    L2     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XNL2     nl2    L2     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XSL2     VN     nl2    cl2    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, switch
XDL2     VSS    L2     cl2    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ long L, dump near VN
XUL3     ul3    PL     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58   m=8   $ 8 LSB
XCL3     cl3    PC     ul3    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ cascode, density of XPLR's
XPL3     nl3    L3     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XNL3     nl3    L3     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XSL3     VN     nl3    cl3    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, switch
XDL3     VSS    L3     cl3    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ long L, dump near VN
XUL4     ul4    PL     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58   m=16  $ 16 LSB
XCL4     cl4    PC     ul4    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ cascode, density of XPLR's
XPL4     nl4    L4     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XNL4     nl4    L4     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XSL4     VN     nl4    cl4    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, switch
XDL4     VSS    L4     cl4    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ long L, dump near VN
XUL5     ul5    PL     VDD    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58   m=32  $ 32 LSB
XCL5     cl5    PC     ul5    VDD  sky130_fd_pr__pfet_01v8 w=0.5    l=0.3   ad=0.145   as=0.145   pd=1.58   ps=1.58         $ cascode, density of XPLR's
XPL5     nl5    L5     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XNL5     nl5    L5     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, inverter
XSL5     VN     nl5    cl5    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ min, switch
XDL5     VSS    L5     cl5    VDD  sky130_fd_pr__pfet_01v8 w=0.42   l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42         $ long L, dump near VN

* ---------------------------------------------------------------- injection mux
* CK = NOT(F.SELB + SEL.(REFB + ADMIT)). The injection pull-up is a 3-stack
* as wide as the 2-stack ring path, so it drives two thirds as hard.
* REFB is gated by SEL, so the injection pull-up stays off outside the
* window. Left free, it sat in parallel with the ring's own pull-up while
* REF was high and ran the ring about 1.4% fast.
XPRB     REFB   REF    VDD    VDD  sky130_fd_pr__pfet_01v8 w=8      l=0.15  ad=2.32    as=2.32    pd=16.58  ps=16.58        $ REF tap
XPRS     REFB   SEL    VDD    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58         $ holds REFB high, untimed
XNRB     REFB   REF    nrb    VSS  sky130_fd_pr__nfet_01v8 w=7      l=0.15  ad=2.03    as=2.03    pd=14.58  ps=14.58        $ 2-stack, REF tap speed
XNRS     nrb    SEL    VSS    VSS  sky130_fd_pr__nfet_01v8 w=7      l=0.15  ad=2.03    as=2.03    pd=14.58  ps=14.58        $ 2-stack, REF tap speed
XP1S     mp     SEL    VDD    VDD  sky130_fd_pr__pfet_01v8 w=20     l=0.15  ad=5.8     as=5.8     pd=40.58  ps=40.58        $ ring path, min L speed
XP1R     mpr    REFB   VDD    VDD  sky130_fd_pr__pfet_01v8 w=20     l=0.15  ad=5.8     as=5.8     pd=40.58  ps=40.58        $ injection path
XP1A     mp     ADMIT  mpr    VDD  sky130_fd_pr__pfet_01v8 w=20     l=0.15  ad=5.8     as=5.8     pd=40.58  ps=40.58        $ injection path
XP1F     CK     F      mp     VDD  sky130_fd_pr__pfet_01v8 w=20     l=0.15  ad=5.8     as=5.8     pd=40.58  ps=40.58        $ ring path, min L speed
XP1B     CK     SELB   mp     VDD  sky130_fd_pr__pfet_01v8 w=20     l=0.15  ad=5.8     as=5.8     pd=40.58  ps=40.58        $ injection path
XN1F     CK     F      mnf    VSS  sky130_fd_pr__nfet_01v8 w=7      l=0.15  ad=2.03    as=2.03    pd=14.58  ps=14.58        $ ring path, min L speed
XN1B     mnf    SELB   VSS    VSS  sky130_fd_pr__nfet_01v8 w=7      l=0.15  ad=2.03    as=2.03    pd=14.58  ps=14.58        $ ring path, min L speed
XN1R     CK     REFB   mni    VSS  sky130_fd_pr__nfet_01v8 w=5      l=0.15  ad=1.45    as=1.45    pd=10.58  ps=10.58        $ injection path
XN1A     CK     ADMIT  mni    VSS  sky130_fd_pr__nfet_01v8 w=5      l=0.15  ad=1.45    as=1.45    pd=10.58  ps=10.58        $ injection path
XN1S     mni    SEL    VSS    VSS  sky130_fd_pr__nfet_01v8 w=5      l=0.15  ad=1.45    as=1.45    pd=10.58  ps=10.58        $ injection path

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

* ---------------------------------------------------------------- ADMIT replica
* Stage 3 at half scale with half a bank. Its NMOS side is 1.6x stronger, so
* ADMIT falls about 50 ps ahead of F at 800 MHz and tracks F over the bands.
XPA      sap    CKN    VDD    VDD  sky130_fd_pr__pfet_01v8 w=15     l=0.15  ad=4.35    as=4.35    pd=30.58  ps=30.58        $ half of XP3
XPAS     ADMIT  VP     sap    VDD  sky130_fd_pr__pfet_01v8 w=9.8    l=0.15  ad=1.421   as=1.624   pd=13.86  ps=15.84  nf=14 $ 14 starve fingers
XNAS     ADMIT  VN     san    VSS  sky130_fd_pr__nfet_01v8 w=9.9    l=0.15  ad=1.435   as=1.566   pd=16.28  ps=17.76  nf=22 $ 22 starve fingers
XNA      san    CKN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=9.6    l=0.15  ad=2.784   as=2.784   pd=19.78  ps=19.78        $ 0.8 of XN3

* -------------------------------------------------------------------- band bank
* Bit b switches 2^b unit MIM capacitors onto CKN and F, and 2^b half-size
* units onto CK and ADMIT. A high bit removes them. CK needs its share
* because with two loaded nodes the slow bands lose their full swing and the
* capacitors stop tuning the ring. While a bit is off, XH ties its bottom
* plates to the ring node, so they never float below ground.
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
XCA0     ADMIT  ba0                sky130_fd_pr__cap_mim_m3_1 w=2      l=2                                                     $ bottom plate on the switch
XSA0     ba0    BN0    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min per unit, RC under 40 ps
XHA0     ba0    B0     ADMIT  VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only
XCA1     ADMIT  ba1                sky130_fd_pr__cap_mim_m3_1 w=2      l=2                                               m=2   $ bottom plate on the switch
XSA1     ba1    BN1    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42   m=2   $ min per unit, RC under 40 ps
XHA1     ba1    B1     ADMIT  VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only
XCA2     ADMIT  ba2                sky130_fd_pr__cap_mim_m3_1 w=2      l=2                                               m=4   $ bottom plate on the switch
XSA2     ba2    BN2    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42   m=4   $ min per unit, RC under 40 ps
XHA2     ba2    B2     ADMIT  VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only
XCA3     ADMIT  ba3                sky130_fd_pr__cap_mim_m3_1 w=2      l=2                                               m=8   $ bottom plate on the switch
XSA3     ba3    BN3    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42   m=8   $ min per unit, RC under 40 ps
XHA3     ba3    B3     ADMIT  VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only
XCA4     ADMIT  ba4                sky130_fd_pr__cap_mim_m3_1 w=2      l=2                                               m=16  $ bottom plate on the switch
XSA4     ba4    BN4    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42   m=16  $ min per unit, RC under 40 ps
XHA4     ba4    B4     ADMIT  VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.122   as=0.122   pd=1.42   ps=1.42         $ min, DC path only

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
CWREFB   REFB   VSS    2f    $ wire, 20 um
CWmp     mp     VSS    2f    $ wire, 10 um
CWmni    mni    VSS    2f    $ wire, 10 um
CWVP     VP     VSS    6f    $ wire, 60 um
CWVN     VN     VSS    6f    $ wire, 60 um
CWPB     PB     VSS    8f    $ wire, 80 um
CWPC     PC     VSS    8f    $ wire, 80 um
CWPL     PL     VSS    3f    $ wire, 30 um
CWbase   base   VSS    2f    $ wire, 10 um
CWrb     rb     VSS    2f    $ wire, 10 um
CWrl     rl     VSS    2f    $ wire, 10 um
CWut1    ut1    VSS    2f    $ wire, cell
CWct1    ct1    VSS    2f    $ wire, cell
CWnt1    nt1    VSS    2f    $ wire, cell
CWut2    ut2    VSS    2f    $ wire, cell
CWct2    ct2    VSS    2f    $ wire, cell
CWnt2    nt2    VSS    2f    $ wire, cell
CWut3    ut3    VSS    2f    $ wire, cell
CWct3    ct3    VSS    2f    $ wire, cell
CWnt3    nt3    VSS    2f    $ wire, cell
CWut4    ut4    VSS    2f    $ wire, cell
CWct4    ct4    VSS    2f    $ wire, cell
CWnt4    nt4    VSS    2f    $ wire, cell
CWut5    ut5    VSS    2f    $ wire, cell
CWct5    ct5    VSS    2f    $ wire, cell
CWnt5    nt5    VSS    2f    $ wire, cell
CWut6    ut6    VSS    2f    $ wire, cell
CWct6    ct6    VSS    2f    $ wire, cell
CWnt6    nt6    VSS    2f    $ wire, cell
CWut7    ut7    VSS    2f    $ wire, cell
CWct7    ct7    VSS    2f    $ wire, cell
CWnt7    nt7    VSS    2f    $ wire, cell
CWut8    ut8    VSS    2f    $ wire, cell
CWct8    ct8    VSS    2f    $ wire, cell
CWnt8    nt8    VSS    2f    $ wire, cell
CWut9    ut9    VSS    2f    $ wire, cell
CWct9    ct9    VSS    2f    $ wire, cell
CWnt9    nt9    VSS    2f    $ wire, cell
CWut10   ut10   VSS    2f    $ wire, cell
CWct10   ct10   VSS    2f    $ wire, cell
CWnt10   nt10   VSS    2f    $ wire, cell
CWut11   ut11   VSS    2f    $ wire, cell
CWct11   ct11   VSS    2f    $ wire, cell
CWnt11   nt11   VSS    2f    $ wire, cell
CWut12   ut12   VSS    2f    $ wire, cell
CWct12   ct12   VSS    2f    $ wire, cell
CWnt12   nt12   VSS    2f    $ wire, cell
CWut13   ut13   VSS    2f    $ wire, cell
CWct13   ct13   VSS    2f    $ wire, cell
CWnt13   nt13   VSS    2f    $ wire, cell
CWut14   ut14   VSS    2f    $ wire, cell
CWct14   ct14   VSS    2f    $ wire, cell
CWnt14   nt14   VSS    2f    $ wire, cell
CWut15   ut15   VSS    2f    $ wire, cell
CWct15   ct15   VSS    2f    $ wire, cell
CWnt15   nt15   VSS    2f    $ wire, cell
CWul0    ul0    VSS    2f    $ wire, cell
CWcl0    cl0    VSS    2f    $ wire, cell
CWnl0    nl0    VSS    2f    $ wire, cell
CWul1    ul1    VSS    2f    $ wire, cell
CWcl1    cl1    VSS    2f    $ wire, cell
CWnl1    nl1    VSS    2f    $ wire, cell
CWul2    ul2    VSS    2f    $ wire, cell
CWcl2    cl2    VSS    2f    $ wire, cell
CWnl2    nl2    VSS    2f    $ wire, cell
CWul3    ul3    VSS    2f    $ wire, cell
CWcl3    cl3    VSS    2f    $ wire, cell
CWnl3    nl3    VSS    2f    $ wire, cell
CWul4    ul4    VSS    2f    $ wire, cell
CWcl4    cl4    VSS    2f    $ wire, cell
CWnl4    nl4    VSS    2f    $ wire, cell
CWul5    ul5    VSS    2f    $ wire, cell
CWcl5    cl5    VSS    2f    $ wire, cell
CWnl5    nl5    VSS    2f    $ wire, cell
CWs2p    s2p    VSS    2f    $ wire, 10 um
CWs2n    s2n    VSS    2f    $ wire, 10 um
CWs3p    s3p    VSS    2f    $ wire, 10 um
CWs3n    s3n    VSS    2f    $ wire, 10 um
CWsap    sap    VSS    2f    $ wire, 10 um
CWsan    san    VSS    2f    $ wire, 10 um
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

.ends crisp_dco
