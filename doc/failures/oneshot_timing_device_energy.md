# One-shot timing device took a third of the switching energy

The switching energy stayed near 250 fJ a count against the plan's 100 fJ after the first round
of changes (runs/attempts.md). A copy of the power bench's acquisition deck at tt with each
block on a supply source of its own (scratch deck outside the project, commit 4078f77) split
the 253 fJ a count as follows:

| Block | fJ a count |
|---|---|
| reset_path | 142 |
| comparator (tail boost during a decision) | 84 |
| kit buffers at the pins of the logic view | 30 |
| all others | under 1 |

Cause: the one-shot's timing device, an nmos of 0.15u/20u with its gate on q, put about
40 fF of gate on q, and its channel coupled every rise of q into the timing node, which rose
to 1.8 V, above the supply, and fell below ground when q fell. Charging q and restoring the
timing node cost near 100 fJ a count by estimate, and the slow, overdriven node also cost the
simulator steps.

Fix: the timing node was made to fall through a minimum switch on q into a sink of 2.5 vbn
units, whose gate sat behind an rppd of 300 um and an 8 um cmim. The pulse width was 9.4,
13.0 and 6.6 ns at tt, ss_cold and ff_hot, and on the split deck reset_path fell to 109 fJ
and the total to 218 fJ a count. Of the 109 fJ, the set latch took 42 fJ (crowbar while cmp
climbed through the aoi21 with its 1.2 um pull-ups), the switch drive 23 fJ, the timing node
and clear inverter 20 fJ, the pulse inverters 17 fJ and the s_in gate 6 fJ. A pmos pair that
lifted cmp once setb began to fall removed the slow climb, but the core bench then stopped at
ss_cold with timestep too small, and it was not kept.

## Present circuit

The reset path has since been rebuilt with its switch drive in order (see "Switch drive
ordered by thresholds closed S_int before S_az opened") and without the filter (see
"Unfiltered timing sink kicked vbn by 11 mV"), on 44 transistors. The energy is read on a
copy of the core bench at 1.04 uA net and tt, with each group of the reset path on a supply
source of its own, as the supply charge over ten periods times the supply voltage. Static
power is 1.4 nW (1.2 nA), 0.2 fJ a period. The previous circuit took 121.8 fJ a count on the
same deck.

| Group | fJ a count |
|---|---|
| set latch output (pulse), with 10 fF of counter load | 22.8 |
| s_int, with the gates of S_rst, S_int and its dummy | 13.2 |
| clear inverter, mostly crowbar while the timing node falls | 8.5 |
| s_intb, which also charges s_az | 6.4 |
| setb, with the crowbar while cmp climbs | 5.8 |
| timing node restore | 4.5 |
| s_in | 2.8 |
| enable and count_late | 0.1 |
| total | 64.1 |

The counter load on pulse and the switch gates in ctia take about 30 fJ of it at any driver
size. Attempts at the plan's share of about 50 fJ:

| Attempt | What changed | fJ a count |
|---|---|---|
| 1 | ordered drive from minimum gates, counter pulse from its own inverter, timing node switched by the pulse | 80.2 |
| 2 | latch output as the counter pulse, timing node switched by s_az, narrower drive and set latch | 64.7 |
| 3 | timing capacitance traded against the clear inverter's crowbar (its pull-down 1 to 4 um long, pull-up 0.2 to 2 um long, sink 0.6 to 1.6 units) | 62.0 to 67.2 |
| 4 | s_int as a nor of pulse and s_az, four transistors fewer | 62.1 |
| 5 | slower fall of s_in and s_int against time reversal in the slice deck (kept) | 64.1 |
