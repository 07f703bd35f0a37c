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

Unless the run column names another, the figures below come from the CI's sign-off run of this build
(`.ci/run` on a clean clone, eight-core AMD EPYC), which simulates the blocks' hand-written
schematics (no layout yet) at each corner where the bench runs. A dash marks a corner where the
bench does not run in CI. The loop bench makes three runs a corner. The settling run and the model's
step run put the Verilog-A ring and the XSPICE divider of the model, fitted at that corner to the
bench's own transistor runs, in place of the DCO and divider, with every other block on transistors.
The transistor run has every block on transistors. The settling run trims the DTC from its own
single injection. The transistor run takes the DTC code of the bench's paths measurement, answers a
100 ps phase step from the preset codes in PLL mode, and then measures its injected cycles, and the
model's step run answers the same step from the same codes and phase error. Open rows and their
reasons are in `signoff/pending`.

| figure                                                              | tt                | ss_hot | ff_cold | ss_hot_rclow     | ff_cold_rchigh  | run                                                                           |
|---------------------------------------------------------------------|-------------------|--------|---------|------------------|-----------------|-------------------------------------------------------------------------------|
| lowest band, fine 0 (MHz)                                           | 228.2             | 223.0  | 261.3   | 360.3            | 144.2           | dco bench, transistors (DCO in the analog top)                                |
| highest band, fine 1023 (MHz)                                       | 1166              | 1126   | 1215    | 1232             | 843.2           | dco bench, same runs                                                          |
| least band overlap over 400-800 (%)                                 | 49.0              | 34.0   | 52.6    | -267.8           | 27.7            | dco bench, same runs                                                          |
| fine-code step settling to 10% (ns)                                 | 1.64              | 2.32   | 1.48    | ≥ 29.95          | 1.85            | dco bench, same runs                                                          |
| ring power at 800 MHz (mW)                                          | 3.18              | 3.24   | 3.38    | 3.87             | 2.46            | dco bench, same runs                                                          |
| bands miscounted at N = 8 and 16                                    | 0                 | -      | -       | 0                | -               | div bench, transistors (divider, DCO, bias)                                   |
| divider transistors                                                 | 185               | -      | -       | -                | -               | div bench, netlist                                                            |
| shortest CK pulse (% of period)                                     | 42.7              | 44.8   | 41.0    | stopped          | 35.5            | glitch bench, transistors (DCO, latch, divider, bias)                         |
| periods without exactly N CK rises                                  | 0                 | 0      | 0       | stopped          | 0               | glitch bench, same runs                                                       |
| capture, N = 8, early end (% of T)                                  | -7.75             | -5.22  | -10.18  | -                | -               | capture bench, transistors (DCO, latch, divider, bias)                        |
| capture, N = 16, early end (% of T)                                 | -5.86             | -2.76  | -6.95   | -                | -               | capture bench, same runs                                                      |
| capture, late end, least of N = 8 and 16 (% of T)                   | 35.8              | 32.1   | 33.6    | -                | -               | capture bench, same runs                                                      |
| DTC LSB (ps)                                                        | 2.68              | 3.79   | 2.02    | 3.80             | 2.02            | paths bench, transistors (DCO, DTCs, detector, bias), nominal                 |
| least trim margin, N = 8 and 16 (ps)                                | 95.8              | 161.1  | -20.5   | 139.7            | -17.7           | paths bench, same runs                                                        |
| least room over -40 to 125 °C (fine LSB)                            | -1263             | -4925  | -1343   | -3130            | -616            | drift bench, transistors (DCO, DTCs, detector, bias)                          |
| offset with the DTC trim held, largest (ps)                         | 21.3              | 65.4   | 22.0    | 61.6             | 37.9            | drift bench, same runs                                                        |
| random jitter, 100 kHz-25 MHz (ps rms)                              | 6.83              | 5.17   | 7.45    | 0.76             | 8.47            | model bench, estimate from .noise and the ring's ISF                          |
| lock from reset, worst of N = 8 and 16 (µs)                         | 24.4              | 24.1   | 20.4    | no lock in 40 µs | ERROR at N = 16 | model bench, Verilog-A ring, XSPICE blocks, logic through d_cosim             |
| lock from reset, worst of N = 8 to 16 (µs)                          | 24.4              | -      | -       | -                | -               | model bench, same runs and seven more ratios                                  |
| relock after a 2 µs stop (µs)                                       | 4.26              | 3.90   | 4.50    | no first lock    | 4.99 at N = 8   | model bench, same runs                                                        |
| lock, both loop runs (1 = yes)                                      | 1                 | 1      | 1       | -                | -               | loop bench                                                                    |
| untrimmed offset at N = 16 (ps)                                     | 36.1              | 77.5   | 1.3     | -                | -               | loop bench, paths measurement                                                 |
| injected edge offset at the paths measurement's DTC code, size (ps) | 7.0               | 7.4    | 18.1    | -                | -               | loop bench, transistor run                                                    |
| reference spur at CLKOUT (dBc)                                      | -40.2             | -36.6  | -35.5   | -                | -               | loop bench, transistor run                                                    |
| supply power with injection (mW)                                    | 4.05              | 4.05   | 4.29    | -                | -               | loop bench, transistor run                                                    |
| model against transistors on the step (%)                           | 68.6              | 25.8   | 13.2    | -                | -               | loop bench, both runs                                                         |
| lock, whole loop on transistors, 32 cycles                          | yes               | -      | -       | -                | -               | `make lock`, last run (before the code search and the DCO's switches changed) |
| offset held and spur, whole loop                                    | 6.5 ps, -38.7 dBc | -      | -       | -                | -               | `make lock`, same run                                                         |
| injected edge offset after the shipped trim, N = 16 (ps)            | -11.3 (code 84); -9.7 (code 82) from 18 codes lower | -27.0 (code 93); -35.9 (code 95) from 18 codes lower | - | - | - | `make trim-tt`, `make trim-ss_hot`, `make trim_low-tt`, `make trim_low-ss_hot`: trim and trim_low benches, transistors, logic as RTL |

The dco bench runs the ring inside the analog top, loaded by its next stages through the top's
wires, with the divider's count held. At ss_hot_rclow the glitch bench stopped in its code search,
because with the fine span collapsed the band that it chose does not reach 800 MHz (code 1705 of
1023). The logic bench (RTL in Icarus around a behavioural ring with the tt bands, no corner)
reports failures = 0, range_error_held = 1 and reset_unknowns = 0, with a cold start of 18.7 µs at
N = 8. Every figure that misses a row is listed with its cause in `signoff/pending`, together with
the parts not built yet (the logic's flow, the layout and the characterisation). The CI run's time
and cost against its budget are given in section 7 of `doc/datasheet.md`.

## 3. Setting up

The project needs the `signoff` command, which is the project's sign-off: only its last line
`SIGNOFF PASS` means signed off, while `SIGNOFF OPEN` lists rows still open in `signoff/pending`.
It also needs ngspice 45 with d_cosim and vlnggen, Verilator, Icarus Verilog, Tcl 8.6 with tcllib,
Python 3 with numpy for the jitter budget, and gnuplot for the plots. Two commands cover the main work:

```
make lock    # the whole loop on transistors from preset codes at tt, printing its figures
make test    # the loop filter testbench, the measurement, bench-library and cold-start tests and the jitter budget's tests
```

`make plots` redraws `doc/plots/dco_tuning_tt.png` from the dco bench at tt,
`doc/plots/capture_tt.png` from the capture bench at tt and `doc/plots/lock_tt.png` from make lock.
`make signoff` runs the whole sign-off, `make logic` the logic bench, and `make dco-tt` (any of
`dco div glitch capture loop model paths drift detector lock trim trim_low` and
`tt ss_hot ff_cold ss_hot_rclow ff_cold_rchigh`) runs one bench at one corner. `make drift` is the
drift bench at tt, and `make crossings` runs the shortest benches at ss_cold and ff_hot from
`benches/crossings.toml`. The dco, div, glitch, capture, paths, drift, model, loop and logic
benches run in CI. `make lock`, the detector bench and the trim and trim_low benches (`make trim-tt`, `make trim_low-ss_hot` and the other corners) take
longer and run from `benches/long.toml`.
CI runs `.ci/run`, which installs what is missing, runs the tests and `signoff run`, prints every
bench run's run and CPU minutes against a budget of 300 core-minutes, and prints the open items,
then each step's outcome, the sign-off's verdict and the budget's total once more at the end. A
total over the budget fails that step unless `signoff/pending` lists it under ci-time, where it
stays until a run on the landing machine is within it. A clean-clone CI run alone on an
eight-core AMD EPYC counted 153.7 core-minutes and took 27 minutes, the dco bench 35.4 core-minutes
of them (section 7 of the datasheet), and one of this build, of the same benches on the same
machine, 184.9 core-minutes in 34 minutes.

## 4. Layout of the repository

| folder     | contents                                                                    |
|------------|-----------------------------------------------------------------------------|
| `cells/`   | one block a file, hand-written SPICE; `top/` holds the analog top           |
| `rtl/`     | the logic, synthesisable SystemVerilog                                      |
| `model/`   | the Verilog-A ring, the XSPICE ring and divider wrappers, the jitter budget |
| `benches/` | Tcl bench scripts and their measurement library                             |
| `tests/`   | tests of the measurements and the loop filter, with their cases             |
| `signoff/` | the sign-off configuration, the locked limits and the open items            |
| `doc/`     | datasheet, review findings, design failures and plots                       |
