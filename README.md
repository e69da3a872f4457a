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
                                                          s_in s_int s_intb s_az               full
  qout --[trim_dac: Cs, phi1, phi2]-- ofs_hold, gain_hold --iso-- ofs_gate, gain_gate
```

All analog blocks are hand-written SPICE subcircuits on sg13_lv_nmos, sg13_lv_pmos,
cap_cmim and rppd, one block a file in `circuits/`. The logic is `rtl/pixel_logic.sv`.
Whole-pixel decks run the logic as an Icarus model in XSPICE d_cosim, with the kit's buffer
cells as transistors on the pins that pixel blocks drive. The power bench also runs the
logic as the kit gates that Yosys maps it to. Both views are built by make from the RTL.

The advance network of radvance and cadvance across Cint makes vint run about 8 ns ahead of the
charge on sum, which cancels the constant part of the comparator's detection delay and the
auto-zero level shift of each count, so the charge per count stays flat from 44 nA to 1.42 uA.
The integrator load and the comparator tail sit under cascodes on vbpc, a gate line of
ptat_bias decoupled by a pmos in inversion, so that their switching stays off vbp and vbn.
Frame decks start from the last point of a power-up run in the reset state, because the whole
pixel with the logic in d_cosim finds no operating point of its own at ss_cold.

## Operation

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | pixel supply |
| det | analog | held under vdd by the input block | detector node |
| vrefh | reference | 0.90 V | level of a one in the gain word, and the integrator's reset level |
| vrefo | reference | 0.50 V | level of a one in the offset word; holds cs between conversions |
| vrefl | reference | 0 V | level of a zero |
| count | input | logic | high for acquisition, low for communication |
| ninit | input | logic, active low | clears the register |
| clk | input | logic | shift clock in communication, one pulse in each DAC cycle |
| edac | input | logic | high for the ten DAC cycles |
| cal | input | logic | low refreshes the offset hold, high the gain hold |
| phi1, phi2 | input | logic, non-overlapping | DAC sample and share phases |
| qin, qout | input, output | logic | serial word in, count out, least significant bit first |

The DAC's rows are met with each reference driven through 1 kOhm with 10 pF at the pixel, as in
the DAC bench, and a slower reference source is not covered.

Each frame is a communication phase with count low followed by 96 us of acquisition with count
high, as benches/stimulus.py drives them. 100 ns after count falls, ten clk cycles of 100 ns
shift the count out on qout and the new word in on qin, least significant bit first. edac then
stays high for ten DAC cycles of 200 ns, each with phi1 from 10 to 90 ns, phi2 from 100 to
180 ns and a clk pulse at 185 ns. cal low refreshes the offset hold and high the gain hold, on
alternate frames. count rises 20 ns after the last cycle, with ninit low from 10 ns before that
rise to 80 ns after it. The phases must not be shorter, because the shares are shown to complete
at the slow corners only within them. A changed word counts from its second refresh.

The offset word sets the sink level to code x vrefo / 1024, so code 0 turns the sink off and
one code is about 6.8 nA at tt (sink bench). The gain word sets the comparator's threshold to
code x vrefh / 1024 and is used from code 114 to 511, the range that the design review gives,
with 226 as the nominal word.

## Blocks

| Block | File | Function |
|---|---|---|
| ptat_bias | circuits/ptat_bias.sp | PTAT self-bias with start-up, 100 nA units on vbp and vbn, a low-current line vbl of about 4 nA a device, and the cascode gate line vbpc about 0.19 V under vbp |
| input_rgc | circuits/input_rgc.sp | regulated common gate that holds det, clamped gate, over-trim recovery and det keeper, 18 transistors |
| dark_sink | circuits/dark_sink.sp | cascoded NMOS sink whose current is the offset level over an rppd, with about -31 mV built into its amplifier |
| trim_dac | circuits/trim_dac.sp | serial DAC switches, isolation of both holds during conversion, cs held at vrefo between conversions, a gain share switch under a gate bootstrapped on cs, and a long thin-oxide offset share switch whose gate a capacitor takes below vss while it is off |
| dac_caps | circuits/dac_caps.sp | Cs, Cofs and Cgain, 1.5 pF each |
| ctia | circuits/ctia.sp | single-transistor integrator with S_in, S_int (its pmos half on s_intb), S_rst and S_az, a cascoded load of about 3 uA, about 218 fF of Cint and cadvance, and radvance of 130 um |
| comparator | circuits/comparator.sp | comparator of vint against the gain level: seven-unit cascoded tail, 1:1 mirrors at L of 0.5 um that are cut off at rest, a tail boost limited on vbpc, 0.65 uA at rest at tt |
| reset_path | circuits/reset_path.sp | pulse one-shot, blanking while count is low or full is high, switch drive ordered at both ends of a pulse (S_az, then S_int with S_rst, then S_in), count_late |
| pixel_logic | rtl/pixel_logic.sv | ripple counter in acquisition, shift register in communication |

The analog blocks hold 216 transistors (each instance of a device once, dummies and junction trims
included, a device of several fingers counted once), and the whole-pixel decks add the four
kit buffers on the logic's pins.

## Area

Estimated from the devices by `make area` (benches/area.py): MOS gate area times 2 for wells,
spacing and wiring, cmim plates with 1.2 um each way times 1.1, rppd bodies times 1.2, and the
logic's kit cells from synthesis times 1.3 for routing. No block is drawn yet.

| Block | Estimated area (um2) |
|---|---|
| ptat_bias | 3,115 |
| input_rgc | 2,202 |
| dark_sink | 425 |
| trim_dac | 377 |
| dac_caps | 3,550 |
| ctia | 723 |
| comparator | 173 |
| reset_path | 126 |
| pixel_logic | 1,097 |
| core (ctia, comparator, reset_path, dac_caps) | 4,573 of 7,000 |
| pixel | 11,788 of 12,100 |

The core holds 130 um of rppd (radvance), against the 1 mm allowed.

## Results

Every figure below comes from the schematic: transistor-level netlists with junction areas and
the kit's estimated wire loads, no layout. No figure comes from the model or from an extracted
layout yet. The rows are from the clean-clone run of `bash .ci/run` on commit 1613e02 with an
empty HOME, which ended with exit 0 after 80 minutes on 8 cores, its pixel configuration open.
`runs/test.txt` holds its output verbatim with the values tables, and the figures that the
tables leave out (readings, linearity at ss_cold and ff_hot, costs a pulse) are from its bench
logs. The commit after 1613e02 changes only records and documents.

The frame decks (function, linearity, input_capacitance, power and switching_energy rows)
drive each reference through 1 kOhm with 100 pF. The linearity bench reads both refresh phases
in one run for each signal (dark, 100 nA and 1.00 uA): communications A and B convert the offset
word and C the gain word, so the last acquisition is the frame after a gain refresh with the
offset hold drooped for a whole frame. Its first acquisition, from power-up to communication B,
is 40 us at dark and 100 nA and 12 us at 1.00 uA, where the pulse period settles sooner, and
the confirming dark frame that corrects the sweep's offset code counts over 48 us. The sink,
DAC and droop benches drive the references through 1 kOhm with 10 pF.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical, reading at 1.00 uA | 675 to 825 counts | 701 | - | - | met |
| function, read-out errors | 0 | 0 | 0 (603 counts) | 0 (811 counts) | met |
| linearity, worse refresh phase | at most 3% | no figure: a frame stopped | 0.89% | no figure with the dark trimmed (15.56% with the dark reading at 18 counts) | open at tt and ff_hot |
| input_capacitance, 15 pF against 1 pF at 500 nA | at most 1% | 0% (372 counts) | 0% (320) | 0% (441) | met |
| core_linearity (own row) | at most 1.0% | 0.18% | | | met: 0.086 to 0.177% over the corners, worst at tt |
| core_linearity_samples, ten samples at tt and ss_cold (signoff/core_mismatch.toml) | at most 1.0% | 0.02 to 0.86% | 0.04 to 1.21% | - | open: ss_cold sample 4 |
| core_delay (own row) | at most 3 ns | 3.07 ns | 5.57 ns | 1.14 ns | open at tt and ss_cold |
| comparator_static (own rows) | 0.8 uA at tt, 1 uA | 0.65 uA | 0.50 uA | 0.90 uA | met |
| bias_ripple_vbp, bias_ripple_vbn (own rows) | at most 1 mV | 0.28, 0.36 mV | 0.35 mV (vbp, worst) | 0.38 mV (vbn, worst) | met |
| timing rows: six switch gaps (own rows) | at least 0.1 ns | | | 0.13 ns (least, end of pulse) | met |
| count_late delay (own rows) | 15 to 60 ns | | | 26.4 to 39.7 ns over the corners | met |
| switch states with full high and count low, extra pulses (own rows) | 0 | 0 | 0 | 0 | met |
| slice_period_error (own row) | at most 0.2% | 0.052% | 0.033% | 0.117% | met |
| sink_code0 | at most 0.1 uA | 0.0010 uA | 0.00002 uA | 0.025 uA | met |
| sink_code1023 | 5.5 to 8 uA | 7.00 uA | 6.43 uA (least) | 7.65 uA | met |
| sink rows over 30 samples (signoff/sink_mismatch.toml) | as above | | 6.15 to 7.30 uA at code 1023 over both corners | | met |
| dac_step, 30 samples at tt | 0 to 2 LSB | 0.35 to 1.42 LSB | - | - | met |
| dac_step_corners (own row), worse hold | 0 to 2 LSB | - | 0.23 LSB | 1.80 LSB | met |
| droop_offset, droop_gain, at codes 770 and 226 | at most 2 mV | - | - | 0.30, 0.39 mV | met |
| droop_offset_codes, droop_gain_codes (own rows), worst of offset codes 0, 1, 100, 300, 400, 500, 666 and 1023 with gain codes 114, 226 and 511 | at most 2 mV | - | - | 0.90 mV (offset 0), 1.75 mV (gain 114) | met |
| input_stability, sink_stability, ctia_stability | at least 45 deg | | | | met: 63.1 to 74.4, 68.1 to 73.9 and 89.3 to 98.4 deg over the corners |
| bias_startup | at most 20 us | | 15.0 us (worst) | 9.6 us (least) | met |
| power | at most 10 uW | 9.50 uW | - | - | met |
| switching_energy (own row) | at most 100 fJ | 96.9 fJ | - | - | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | - | - | met |
| model_agreement, fpn, flow rows | | - | - | - | not built |

The offset hold droops by 0.90 mV at code 0, 0.90 mV at 1, 0.64 mV at 100, 0.32 mV at 300,
0.19 mV at 400, 0.06 mV at 500, 0.15 mV at 666 and 0.75 mV at 1023 at ff_hot, worst over the
gain codes (droop bench of the same run; doc/failures/droop_codes.md). The offset share is a
thin-oxide nmos whose gate is off below vss, and benches/device_kinds.py (tests/test_device_kinds.py)
finds no device in the analog blocks other than sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd. In
that run every linearity frame at ff_hot ran to its read-out (the same dark and 100 nA decks with
the former thick-oxide share read 17 and 79 counts): dark 18, 100 nA 81 and 82, 1.00 uA 746
counts at offset code 658, 15.56% after the offset refresh and 13.75% after the gain refresh.
That dark reading lies 14 counts under the trim's 32, where the net input nears the 25 nA at
which the g5 clamp holds m5, so the dark reading no longer follows the dark current and the
figure is not the row's with the dark trimmed (doc/failures/linearity_ff_hot.md). The 100 nA
linearity run at tt stopped at 192.64 us with timestep too small (doc/failures/frame_timestep.md).
At ss_cold the linearity
is 0.54% after the offset refresh and 0.89% after the gain refresh (dark 36 and 36, 100 nA 92
and 92, 1.00 uA 599 and 601 counts at offset code 810); against the run of 1bb3bfe the dark
reading rose by one count, which is 1.8% of the 56 net counts at 100 nA.

The frames cost 425,000, 446,000 and 403,000 device evaluations a pulse at tt, ss_cold and
ff_hot (1,602, 1,469 and 1,772 CPU s for the frame), against the plan's 170,000; the step guard on the pulse latch and
the frame solver are in doc/failures/frame_timestep.md. The pixel configuration took 4,810 s,
bounded by the linearity bench at ff_hot, whose 1.00 uA run took 3,223 CPU s after a 253 s
confirming frame, and the two mismatch configurations, run beside it in the idle scheduling
class, ended before it (doc/failures/frame_run_time.md). The sink moves by
1.1, 0.7 and 3.2 nA during communication against the plan's 25 nA. Over-trim recovery takes
9.27, 12.85 and 7.14 us against the plan's 10 us (stability bench). The comparator's energy a
decision spans 22 to 87 fJ over the mismatch samples and sets each sample's linearity error
(doc/failures/comparator_core_samples.md). `make mc` and a whole `make crossed` have not been
run on this circuit: runs/crossed.txt holds an earlier circuit's run (commit ca374e4), and the
crossed runs of the stability bench's operating point are in
doc/failures/stability_op_crossed.md.

## Use

The project needs the sign-off tool `signoff`, which is installed on the machine. Only a run
whose last line is SIGNOFF PASS is signed off. On a fresh machine:

```
make sim     # one frame of the whole pixel at typical
make test    # unit tests, the lock check and signoff run on every configuration
```

`make test` runs three configurations at once: signoff/pixel.toml at normal priority, and
signoff/core_mismatch.toml (the integrator core over ten fixed-seed mismatch samples at tt and
ss_cold) and signoff/sink_mismatch.toml (the sink over thirty samples at tt and ss_cold) in the
idle scheduling class (`chrt --idle 0`), so that they take only the cores that the pixel's runs
leave idle and cannot slow its longest chain of runs. Their logs are printed after the pixel's,
and any of the three that fails fails the target. The pixel configuration runs with five cores
of its own; the frame benches (frame, linearity, input_cap, power) take up to three more
through lock files in build/spare, so that no more of its ngspice runs than the eight cores are
busy at once. Each ngspice run is one
thread, every seed is fixed, and each frame runs once: a frame that stops fails its bench.

| Target | Runs | Record |
|---|---|---|
| `make corners` | the frame at tt, ss_cold and ff_hot | runs/corners.txt |
| `make mc` | the frame over ten fixed-seed mismatch samples at tt | runs/mc.txt |
| `make linearity`, `make input-cap` | the benches of several frames of the pixel configuration at the three corners | runs/linearity.txt, runs/input-cap.txt |
| `make solver` | the acquisition slice at the frame settings against reltol 1e-5 | runs/solver.txt |
| `make crossed` | each block's shortest bench at the crossed corners of benches/crossed.toml | runs/crossed.txt |
| `make area` | the area estimate above | |
| `make logic`, `make logic-bench` | the logic views and the logic testbench | |

`make trim`, `make layout`, `make pex` and `make datasheet` are not built yet.

Open items, each with its reason, are in `signoff/pending`, which CI prints. Attempts at the
limits that are still missed are in `runs/attempts.md`. The plan's reviews and how each finding
is covered are in `doc/design_review.rst`, and each design failure met so far has a note in
`doc/failures/`.
