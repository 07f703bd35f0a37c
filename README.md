# crisp-inject

crisp-inject is the transmit-clock multiplier of a 1.6 Gb/s half-rate serial-link transmitter on
SKY130 at 1.8 V. It is a bang-bang digital multiplying DLL: a three-stage ring DCO runs at N times a
50 MHz reference (N = 8 to 16, 400 to 800 MHz), and every Nth rising edge of the ring is replaced by
the reference edge, so ring jitter never accumulates beyond one reference period. A TSPC flip-flop
compares the ring's own Nth edge with a trimmed copy of the reference, and a digital loop filter
steers the ring's fine DAC until the replaced edge and the reference coincide.

## 1. Block diagram

```
 REF 50 MHz ──┬───────────────────────────┬──────────────────────────────────┐ clk_ref
              v                           v                                  v
        ┌───────────┐ REFD  ┌────────────┐  BB   ┌──────────────────────────────────┐
        │ crisp_dtc │──────>│ crisp_bbpd │──────>│ logic: loop filter crisp_dlf     │
        │  D[6:0]   │       │ TSPC DFF   │       │ (sequencer, trim, lock: later)   │
        └───────────┘       └────────────┘       └──────────────────────────────────┘
                                  ^ EDGED                 │ F[9:0]  │ INJ_EN
                            ┌───────────┐                 v         v
                            │ crisp_dtc │ (held at code 64)
                            └───────────┘
                                  ^ EDGE
 REF ──> ┌──────────────────────────────────────────┐  CK   ┌───────────┐
         │ crisp_dco: mux stage, starved stages 2-3, │──────>│ crisp_buf │──> CLKOUT (50 fF)
         │ MIM band bank B[4:0], fine DAC F[9:0],    │       └───────────┘
         │ ADMIT replica, EDGE tap                   │
         └──────────────────────────────────────────┘
              ^ SEL/SELB        ^ IB       │ CK
         ┌───────────┐   ┌────────────┐    v
         │ crisp_sel │   │ crisp_bias │  ┌───────────┐ MARK, CKDIV
         │ NAND latch│<──│            │  │ crisp_div │──────────────> crisp_sel, EDGE tap, logic
         └───────────┘   └────────────┘  └───────────┘
```

## 2. Results

The figures below are the state of the first transistor-level build. Each names its bench, its
corner and what was simulated: the blocks' hand-written schematics (no layout yet), or behavioural
stand-ins from `model/` where a block is marked so. The transistor loop has not locked yet; the
open rows and their reasons are in `signoff/pending`.

| figure                              | tt        | ss_hot    | ff_cold   | run                                                   |
|-------------------------------------|-----------|-----------|-----------|-------------------------------------------------------|
| lowest band, fine 0 (MHz)           | 235.8     | 232.6     | 274.0     | dco bench, transistors (DCO, bias)                    |
| highest band, fine 1023 (MHz)       | 1171      | 1140      | 1239      | dco bench, transistors (DCO, bias)                    |
| least band overlap over 400-800 (%) | 46.6      | 40.1      | 52.5      | dco bench, transistors (DCO, bias)                    |
| largest band step / fine span       | 0.58      | 0.65      | 0.52      | dco bench, transistors (DCO, bias)                    |
| fine LSB at 800 MHz (kHz)           | 130.8     | 117.5     | 135.2     | dco bench, transistors (DCO, bias)                    |
| ring power at 800 MHz (mW)          | 2.61      | 2.67      | 2.68      | dco bench, transistors (DCO, bias)                    |
| fine code step settling (ns)        | 1.47      | 1.88      | 1.65      | dco bench, transistors (DCO, bias)                    |
| shortest CK pulse (% of period)     | 47.45     | not run   | not run   | glitch bench, transistors (DCO before its last sizing, latch, divider, bias) |
| periods without exactly N CK rises  | 1         | not run   | not run   | glitch bench, same run                                |
| lock with injection, N = 16         | yes       | yes       | yes       | loop bench, settling run; ring and divider behavioural, fitted to the transistors |
| detector phase error, last 32 cycles (ps) | -8.3 worst | 3.4 worst | -8.5 worst | same settling run                                 |
| untrimmed offset, one injection (ps) | 39.7     | 40.7      | 50.0      | same settling run                                     |
| lock with injection, N = 16         | no        | no        | no        | loop bench, transistor run; every block on transistors |
| phase drift with injection (ps a cycle) | -9.5  | 18.9      | 7.3       | same transistor run, limit 4                          |
| spur, not locked (dBc)              | -32.5     | -34.2     | -28.7     | same transistor run                                   |
| supply power, not locked (mW)       | 2.96      | 2.92      | 3.10      | same transistor run                                   |
| detector sign errors, ±9.9 ns       | 0 of 63   | not run   | not run   | detector bench; DCO and divider behavioural           |


## 3. Setting up

The project needs the `signoff` command, which is the project's sign-off: only its last line
`SIGNOFF PASS` means signed off, while `SIGNOFF OPEN` lists rows still open in `signoff/pending`.
It also needs ngspice 45 with d_cosim and vlnggen, Verilator, Icarus Verilog, Tcl 8.6 with tcllib,
and gnuplot for the plots. Two commands cover the main work:

```
make lock    # the whole loop on transistors from preset codes at tt, printing its figures
make test    # the loop filter testbench and the measurement tests
```

`make plots` redraws `doc/plots/dco_tuning_tt.png` from the dco bench at tt, and the lock transient
once a locked loop run exists. `make signoff` runs the whole sign-off, `make dco-tt` (any of `dco div glitch detector loop lock` and
`tt ss_hot ff_cold`) runs one bench at one corner.
CI runs `.ci/run`, which installs what is missing, runs the tests and `signoff run`, and prints the
open items.

## 4. Layout of the repository

| folder     | contents                                                                 |
|------------|--------------------------------------------------------------------------|
| `cells/`   | one block a file, hand-written SPICE; `top/` holds the analog top        |
| `rtl/`     | the logic, synthesisable SystemVerilog                                   |
| `model/`   | behavioural stand-ins for each block                                     |
| `benches/` | Tcl bench scripts and their measurement library                          |
| `tests/`   | tests of the measurements and the loop filter, with their cases          |
| `signoff/` | the sign-off configuration, the locked limits and the open items         |
| `doc/`     | datasheet, review findings, design failures and plots                    |
