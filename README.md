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
        │ crisp_dtc │──────>│ crisp_bbpd │──────>│ logic: sequencer, loop filter,   │
        │  D[6:0]   │       │ TSPC DFF   │       │ trim, lock, reference loss, regs │
        └───────────┘       └────────────┘       └──────────────────────────────────┘
              ^ D[6:0]            ^ EDGED          │ B, T, L, D, INJ_EN, RESTART, N
              └───────────────────│────────────────┘
                            ┌───────────┐
                            │ crisp_dtc │ (held at code 64)
                            └───────────┘
                                  ^ EDGE
 REF ──> ┌───────────────────────────────────────────┐  CK   ┌───────────┐
         │ crisp_dco: mux stage, starved stages 2-3, │──────>│ crisp_buf │──> CLKOUT (50 fF)
         │ MIM bank B[4:0], DAC T[15:1] L[5:0],      │       └───────────┘
         │ ADMIT chain, EDGE tap                     │
         └───────────────────────────────────────────┘
              ^ SEL/SELB        ^ IB       │ CK
         ┌───────────┐   ┌────────────┐    v
         │ crisp_sel │   │ crisp_bias │  ┌───────────┐ MARK, CKDIV
         │ NAND latch│<──│            │  │ crisp_div │──────────────> crisp_sel, EDGE tap, logic
         └───────────┘   └────────────┘  └───────────┘
```

## 2. Results

Unless the run column names another, the figures below come from the CI's sign-off run of this
build, which simulates the blocks' hand-written schematics (no layout yet) at each corner. The loop
bench makes two runs a corner: a settling run with the ring and divider behavioural (fitted at that
corner to the transistor DCO and divider) and every other block on transistors, and a transistor
run with every block on transistors. The settling run trims the DTC from its own single injection,
and the transistor run takes the DTC code of the bench's paths measurement and acquires injection
before its measured cycles. Open rows and their reasons are in `signoff/pending`.

| figure                                       | tt | ss_hot | ff_cold | run |
|----------------------------------------------|----|--------|---------|-----|
| lowest band, fine 0 (MHz)                    | 233.1 | 229.0 | 268.3 | dco bench, transistors (DCO, bias) |
| highest band, fine 1023 (MHz)                | 1135 | 1119 | 1181 | dco bench, transistors (DCO, bias) |
| least band overlap over 400-800 (%)          | 51.7 | 43.7 | 56.1 | dco bench, transistors (DCO, bias) |
| fine-code step settling to 10% (ns)          | 1.50 | 2.34 | 1.44 | dco bench, transistors (DCO, bias) |
| ring power at 800 MHz (mW)                   | 3.17 | 3.24 | 3.38 | dco bench, transistors (DCO, bias) |
| bands miscounted at N = 8 and 16             | 0 | 0 | 0 | div bench, transistors (divider, DCO, bias) |
| divider transistors                          | 185 | 185 | 185 | div bench, netlist |
| shortest CK pulse (% of period)              | 44.8 | 47.4 | 43.2 | glitch bench, transistors (DCO, latch, divider, bias) |
| periods without exactly N CK rises           | 0 | 0 | 0 | glitch bench, same run |
| shortest CK pulse in the sweeps (% of period) | 44.9 | 47.8 | 42.9 | capture bench, transistors (DCO, latch, divider, bias) |
| capture, N = 8, early end (% of T)           | -4.30 | -0.60 | -7.34 | capture bench, same run |
| capture, N = 8, late end (% of T)            | 34.9 | 33.1 | 32.7 | capture bench, same run |
| capture, N = 16, early end (% of T)          | -3.05 | 0.77 | -6.40 | capture bench, same run |
| capture, N = 16, late end (% of T)           | 39.3 | 32.2 | 40.9 | capture bench, same run |
| DTC LSB (ps)                                 | 2.63-2.70 | 3.79 | 2.02 | paths bench, transistors (DCO, DTCs, detector, bias); 10 mismatch samples at tt, nominal runs at ss_hot and ff_cold |
| least trim margin, N = 8 and 16 (ps)         | 80.0 | 157.7 | -48.0 | paths bench, same runs |
| random jitter, 100 kHz-25 MHz (ps rms)       | 6.71 | 5.93 | 7.42 | model bench, estimate from .noise and the ring's ISF |
| lock from reset, worst of N = 8 and 16 (µs)  | 22.1 | 23.6 | 21.7 | model bench, Verilog-A ring, XSPICE blocks, logic through d_cosim |
| relock after a 2 µs stop (µs)                | 4.39 | 5.11 | 5.35 | model bench, same runs |
| lock, both loop runs (1 = yes)               | 1 | 1 | 1 | loop bench |
| untrimmed offset, one injection (ps)         | 111.8 | 129.8 | 91.2 | loop bench, settling run |
| detector phase error, last 32 cycles (ps)    | -7.80 | -7.70 | -8.40 | loop bench, settling run |
| DTC code of the transistor run               | 78 | 86 | 63 | loop bench, paths measurement |
| code acquired with injection (LSB from preset) | -2 | 8 | -9 | loop bench, transistor run |
| injected edge offset after trim, size (ps)   | 5.40 | 2.10 | 18.7 | loop bench, transistor run |
| phase drift with injection (ps a cycle)      | -0.82 | -0.51 | 0.16 | loop bench, transistor run |
| reference spur at CLKOUT (dBc)               | -38.7 | -32.1 | -35.4 | loop bench, transistor run |
| supply power with injection (mW)             | 4.08 | 4.10 | 4.37 | loop bench, transistor run |
| model against transistors on the step (%)    | 97.0 | 90.0 | 66.7 | loop bench, both runs |
| lock, whole loop on transistors, 32 cycles   | yes | not run | not run | make lock (full run from preset codes and 200 ps, trimmed after one injection, earlier acquisition) |
| offset held and spur, whole loop             | 6.5 ps, -38.7 dBc | not run | not run | make lock, same run |

The logic bench (RTL in Icarus around a behavioural ring with the tt bands, no corner) reports
failures = 0, range_error_held = 1 and reset_unknowns = 0, with a cold start of 18.3 µs at N = 8.
Every figure that misses a row is listed with its cause in `signoff/pending`, together with the
parts not built yet (the logic's flow, the layout and the characterisation).

## 3. Setting up

The project needs the `signoff` command, which is the project's sign-off: only its last line
`SIGNOFF PASS` means signed off, while `SIGNOFF OPEN` lists rows still open in `signoff/pending`.
It also needs ngspice 45 with d_cosim and vlnggen, Verilator, Icarus Verilog, Tcl 8.6 with tcllib,
Python 3 with numpy for the jitter budget, and gnuplot for the plots. Two commands cover the main work:

```
make lock    # the whole loop on transistors from preset codes at tt, printing its figures
make test    # the loop filter testbench, the measurement and cold-start tests and the jitter budget's tests
```

`make plots` redraws `doc/plots/dco_tuning_tt.png` from the dco bench at tt,
`doc/plots/capture_tt.png` from the capture bench at tt and `doc/plots/lock_tt.png` from make lock.
`make signoff` runs the whole sign-off, `make logic` the logic bench, and `make dco-tt` (any of
`dco div glitch capture loop model paths detector lock` and `tt ss_hot ff_cold`) runs one bench at one
corner. The dco, div, glitch, capture, paths, model, loop and logic benches run in CI; `make lock` and the
detector bench take longer and run from `benches/long.toml`. CI runs `.ci/run`, which installs what
is missing, runs the tests and `signoff run`, and prints the open items.

## 4. Layout of the repository

| folder     | contents                                                                 |
|------------|--------------------------------------------------------------------------|
| `cells/`   | one block a file, hand-written SPICE; `top/` holds the analog top        |
| `rtl/`     | the logic, synthesisable SystemVerilog                                   |
| `model/`   | behavioural stand-ins for each block and the jitter budget               |
| `benches/` | Tcl bench scripts and their measurement library                          |
| `tests/`   | tests of the measurements and the loop filter, with their cases          |
| `signoff/` | the sign-off configuration, the locked limits and the open items         |
| `doc/`     | datasheet, review findings, design failures and plots                    |
