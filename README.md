# saffron-spike

saffron-spike is a digital pixel macro for IHP SG13G2. It holds the node of an uncooled
PbSe photoconductor, removes the detector's dark current with a trimmed sink of its own,
and integrates the rest. Every time the integrator reaches a trimmed threshold, a comparator
pulse auto-zeroes it and advances a counter, so the count over a 100 us frame is a 10-bit
reading. Offset and gain are held as voltages on capacitors, which one serial
charge-redistribution DAC refreshes on alternate frames from words shifted in through the
same register that shifts the count out.

```
  vdet --[detector]--+-- det --[input_rgc: M5]-- hold --S_in--+-- sum
                     |                                        |
  ofs_gate --[dark_sink]                      vrefh --S_rst--+--[Cint]-----------+
                                                             +--[rlead]--[clead]-+
                                                             |                   |
                                                            vint --S_int-- [ctia: M1, S_az]
                                                             |
  gain_gate -------------------------------------[comparator]-- cmp --[reset_path]-- pulse --[pixel_logic]-- qout
                                                                          |                     |
                                                                s_in s_int s_az                full
  qout --[trim_dac: Cs, phi1, phi2]-- ofs_hold, gain_hold --iso-- ofs_gate, gain_gate
```

All analog blocks are hand-written SPICE subcircuits on sg13_lv_nmos, sg13_lv_pmos,
cap_cmim and rppd, one block a file in `circuits/`. The logic is `rtl/pixel_logic.sv`.
Whole-pixel decks run the logic as an Icarus model in XSPICE d_cosim, with the kit's buffer
cells as transistors on the pins that pixel blocks drive. The power bench also runs the
logic as the kit gates that Yosys maps it to. Both views are built by make from the RTL.

The lead network of rlead and clead across Cint makes vint run about 5 ns ahead of the
charge on sum, which cancels the comparator's detection delay and the auto-zero level shift
of each count, so the charge per count stays flat from 44 nA to 1.42 uA. Frame decks start
from the last point of a power-up run in the reset state, because the whole pixel with the
logic in d_cosim finds no operating point of its own at ss_cold.

## Blocks

| Block | File | Function |
|---|---|---|
| ptat_bias | circuits/ptat_bias.sp | PTAT self-bias with start-up, 100 nA units on vbp and vbn and a low-current line vbl of about 4 nA a device |
| input_rgc | circuits/input_rgc.sp | regulated common gate that holds det, clamped gate, over-trim recovery, 18 transistors |
| dark_sink | circuits/dark_sink.sp | cascoded NMOS sink whose current is the offset level over an rppd, with about -31 mV built into its amplifier |
| trim_dac | circuits/trim_dac.sp | serial DAC switches, isolation of both holds during conversion |
| dac_caps | circuits/dac_caps.sp | Cs, Cofs and Cgain, 1.5 pF each |
| ctia | circuits/ctia.sp | single-transistor integrator with S_in, S_int, S_rst and S_az, and a lead network across Cint that advances vint by about 5 ns |
| comparator | circuits/comparator.sp | comparator of vint against the gain level, whose tail is boosted by twice its vint-side current during a decision |
| reset_path | circuits/reset_path.sp | pulse one-shot, blanking, three switch drive nodes, count_late |
| pixel_logic | rtl/pixel_logic.sv | ripple counter in acquisition, shift register in communication |

The pixel holds 192 transistors with the logic in d_cosim behind kit buffers on the pins
that pixel blocks drive.

## Results

All figures below come from the schematic (transistor-level netlists with the kit's wire
loads, no layout), simulated on 2026-12-20. The frame figures are recorded in `runs/corners.txt`, and the
others in `runs/test.txt`, the table of a `make test` run on a clean clone, which took about
72 minutes, most of it the frame at tt. No figure comes from the
model or an extracted layout yet.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical, reading at 1.00 uA | 675 to 825 counts | 739 | - | - | met |
| function, read-out errors | 0 | 0 | no operating point | 0 | open at ss_cold |
| sink_code0 | at most 0.1 uA | 0.0014 | 0.00003 | 0.029 | met |
| sink_code1023 | 5.5 to 8 uA | 6.67 | 6.05 | 7.34 | met |
| dac_step, 30 samples at tt | 0 to 2 LSB | 0.09 to 1.56 | - | - | met |
| droop_offset, droop_gain | at most 2 mV | - | - | 0.24, 0.62 | met |
| input_stability | at least 45 deg | 66.5 | 72.7 | 62.4 | met |
| sink_stability | at least 45 deg | 71.9 | 74.1 | 69.1 | met |
| ctia_stability | at least 45 deg | 98.0 | 105.5 | 101.5 | met |
| bias_startup | at most 20 us | 10.9 | 14.3 | 9.5 | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | - | - | met |
| linearity | at most 3% | - | - | - | open, no frame fits the CI time yet |
| input_capacitance | at most 1% | - | - | - | open, no frame fits the CI time yet |
| power | at most 10 uW | - | - | - | open, the deck stops at 6.2 us |
| model_agreement, fpn, flow rows | | - | - | - | not built |

The frame bench also prints the drift of the sink current during communication, 51 nA at tt
and 43 nA at ff_hot against a 25 nA budget, and the CPU time per count, 5.7 s at tt. The
frame at ff_hot reads 291 because the nominal offset word is centred at tt; the corners are
trimmed by the offset word, which the trim search will choose. The over-trim recovery of
the input block takes 9.1, 12.5 and 6.9 us (goal 10 us). `make mc` has not been run.

## Use

The project needs the sign-off tool `signoff`, which is installed on the machine. Only a run
whose last line is SIGNOFF PASS is signed off. On a fresh machine:

```
make sim     # one frame of the whole pixel at typical
make test    # unit tests, the lock check and signoff run on every configuration
```

| Target | Runs | Record |
|---|---|---|
| `make corners` | the frame at tt, ss_cold and ff_hot | runs/corners.txt |
| `make mc` | the frame over ten fixed-seed mismatch samples at tt | runs/mc.txt |
| `make linearity`, `make input-cap` | the benches of several frames in benches/long.toml, at the three corners | runs/linearity.txt, runs/input-cap.txt |
| `make solver` | the acquisition slice at the frame settings against reltol 1e-5 | runs/solver.txt |
| `make crossed` | each block's shortest bench at the crossed corners of benches/crossed.toml | runs/crossed.txt |
| `make logic`, `make logic-bench` | the logic views and the logic testbench | |

`make trim`, `make layout`, `make pex` and `make datasheet` are not built yet.

Open items, each with its reason, are in `signoff/pending`. Attempts at the limits that are
still missed are in `runs/attempts.md`. The plan's reviews and how each finding is covered
are in `doc/design_review.rst`, and each design failure met so far has a note in
`doc/failures/`.
