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
  ofs_gate --[dark_sink]                      vrefh --S_rst--+--[Cint]---------------+
                                                             +-[radvance]-[cadvance]-+
                                                             |                       |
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

The advance network of radvance and cadvance across Cint makes vint run about 5 ns ahead of the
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
| ctia | circuits/ctia.sp | single-transistor integrator with S_in, S_int, S_rst and S_az, and an advance network across Cint that advances vint by about 5 ns |
| comparator | circuits/comparator.sp | comparator of vint against the gain level, whose tail is boosted by twice its vint-side current during a decision |
| reset_path | circuits/reset_path.sp | pulse one-shot whose timing node falls through a filtered vbn sink, blanking, three switch drive nodes, count_late |
| pixel_logic | rtl/pixel_logic.sv | ripple counter in acquisition, shift register in communication |

The pixel holds 193 transistors with the logic in d_cosim behind kit buffers on the pins
that pixel blocks drive.

## Results

Every figure below comes from the schematic: transistor-level netlists with junction areas and
the kit's estimated wire loads, no layout. The rows are from `runs/test.txt`, the table of a
`make test` run on a clean clone of commit 87068ac, from which this commit differs in
documents, records and reasons in signoff/pending; the other figures name their run. No figure
comes from the model or from an extracted layout yet.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical, reading at 1.00 uA | 675 to 825 counts | 768 | - | - | met |
| function, read-out errors | 0 | 0 | 0 (688 counts) | 0 (898 counts) | met |
| core_linearity (own row) | at most 1.0% | 0.03% | 0.06% | 0.10% | met |
| core_delay (own row) | at most 3 ns | 3.11 ns | 3.78 ns | 2.46 ns | open at tt and ss_cold |
| bias_ripple_vbp, bias_ripple_vbn (own rows) | at most 1 mV | 0.33, 0.12 mV | 0.27, 0.10 mV | 0.35, 0.14 mV | met |
| sink_code0 | at most 0.1 uA | 0.0010 uA | 0.00002 uA | 0.025 uA | met |
| sink_code1023 | 5.5 to 8 uA | 7.00 uA | 6.43 uA | 7.64 uA | met |
| sink rows over 30 samples (signoff/sink_mismatch.toml) | as above | 0.0011 uA; 6.73 to 7.25 uA | 0.00003 uA; 6.18 to 6.66 uA | - | met |
| dac_step, 30 samples at tt | 0 to 2 LSB | 0.61 to 1.76 LSB | - | - | met |
| dac_step_corners (own row) | 0 to 2 LSB | - | 0.16 LSB (gain hold) | 1.82 LSB (gain hold) | met |
| droop_offset, droop_gain | at most 2 mV | - | - | 0.05, 1.90 mV | met |
| input_stability | at least 45 deg | 67.5 | 74.4 | 63.1 | met |
| sink_stability | at least 45 deg | 71.0 | 73.9 | 68.1 | met |
| ctia_stability | at least 45 deg | 97.8 | 101.7 | 103.7 | met |
| bias_startup | at most 20 us | 11.5 us | 15.0 us | 9.6 us | met |
| power | at most 10 uW | 11.11 uW | - | - | open |
| switching_energy (own row) | at most 100 fJ | 218 fJ | - | - | open |
| logic_bench, logic_reset | 0, 0 | 0, 0 | - | - | met |
| input_capacitance, outside CI (runs/input-cap.txt) | at most 1% | 0% (409 counts) | 0% (365 counts) | - (a frame stopped) | open at ff_hot |
| linearity, outside CI (runs/linearity.txt) | at most 3% | - | - | - | open: frames stopped with timestep too small, no figure |
| model_agreement, fpn, flow rows | | - | - | - | not built |

The core bench runs the integrator core with the real bias, input block and sink at 44 nA,
144 nA, 1.04 uA and 1.42 uA net, and its charge per count is flat within 0.9% from
44 nA to 1.42 uA at every corner. M5 keeps 0.34 V of source-drain voltage at 1.42 uA at
ss_cold. The frame bench prints the largest excursion of the sink current during
communication, 3.1, 2.2 and 4.9 nA at tt, ss_cold and ff_hot against the plan's 25 nA, and the
CPU time: 3.70, 3.87 and 3.49 s a count in CI, 2839 CPU s for the frame at tt against the
plan's 15 minutes. Each frame runs as two copies side by side, at trtol 7 and at trtol 1, with
KLU and a step guard at pulse ends and decisions, and the first to reach the read-out gives the
figures (doc/failures/frame_timestep.md); in this run that was the copy at trtol 7 at every
corner. The power figure is the frame average of three parts: 9.31 uW in acquisition at full
count with the logic in d_cosim, 1.87 uW for the logic alone as kit gates, and 9.38 uW through
a communication phase with the logic as kit gates. The noise bench estimates 2.7 and
2.8 counts rms at 100 nA and 1.00 uA at tt from .noise and the kTC terms, most of it the
flicker noise of the sink amplifier's input device (runs/noise.txt, 2.4 to 3.2 counts over the
corners; run before the last changes to trim_dac and reset_path, which are outside its
circuit). Over-trim recovery takes 9.27, 12.85 and 7.14 us against the plan's 10 us
(stability bench). The acquisition slice agrees with reltol 1e-5 within 0.022% of the pulse
period at every corner (runs/solver.txt, run before the one-shot change; the slice bench at tt
after it gave 0.001%). The pulse width is 9.4, 13.0 and 6.6 ns (runs/timing.txt). `make mc`
has not been run on this circuit.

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
