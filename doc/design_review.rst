Design review of the pixel plan
===============================

The plan was reviewed before design work by reviewers who had only the specification and
the plan. Each finding below was shown with a failing case. A second reading of the plan
added cases S1 to S3. The last column names the bench, row or run that covers the case.
The reviews of the first cut and of the revised budgets follow in their own tables.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The pulse reset removed no charge, and clearing through S_az alone lost the input
       charge of every pulse, 2.4% plus quantisation against the 3% linearity row.
     - serious
     - S_az and S_rst close together while S_in holds the detector charge on a 100 fF
       store behind M5. M1's load is 4 uA so that sum settles within the pulse.
     - linearity row; the linearity bench prints the charge per count at 100 nA and 1.00 uA
   * - R2
     - The comparator gate on the gain hold during conversion moved the 511 to 512 step by
       -0.51 LSB per fF.
     - serious
     - iso_gain isolates the comparator while count is low, as iso_ofs does for the sink.
       Dummy junctions on Cs. 1.5 pF holds.
     - dac_step row, 30 samples, both holds
   * - R3
     - A plain degenerated sink gave 8.1 uA at ff_hot and 5.35 uA at ss_cold at code 1023.
     - serious
     - A nanoamp amplifier forces the rppd top to the offset level, so the current is V/R
       against the 0.50 V reference vrefo.
     - sink_code0, sink_code1023 and sink_stability rows
   * - R4
     - Gate tunnelling of 4 um2 on a hold leaked 190 pA at ff_hot, 38 mV in 200 us.
     - serious
     - At most 0.1 um2 of gate on each hold side, a 50 fF cmim on the isolated side.
     - droop rows at ff_hot; the frame bench prints the sink drift during communication
   * - R5
     - The counter's mode multiplexers corrupted the count at both edges of count.
     - serious
     - ninit is held across the mode change, stages 1 to 9 switch on count_late, new
       pulses are blanked at once when count falls.
     - logic bench with pulses at both edges of count; readout_errors row
   * - R6
     - One discarded frame did not settle a bench after power-up, and the reading was
       about 890.
     - serious
     - Benches start from initial conditions at the loaded levels and refresh them through
       the serial load.
     - function_typical row
   * - R7
     - An over-trimmed trial railed g5 for more than a frame.
     - serious
     - g5 is clamped near its working level and the amplifier has a pull-down that grows
       with the error. Trim searches run on the model.
     - recovery run of the stability bench (recovery_us)
   * - R8
     - The linearity bench could not fit the CI time.
     - serious
     - The dark code comes from a DC sweep of the sink, and the readings run in parallel.
       The frame bench prints its CPU seconds per pulse.
     - frame bench (cpu_s_per_pulse); CI run time
   * - m1
     - Gain codes under 114 put Vth below the integrator's 0.10 V limit.
     - minor
     - Gain codes 114 to 511.
     - make trim (not built yet)
   * - m2
     - Each count draws 133 fC from vrefh, which a vdd-only power figure would miss.
     - minor
     - The power figure counts the references, which are driven through their source
       impedance.
     - power row
   * - m3
     - At 20 kfps quantisation alone can reach 3.2%.
     - minor
     - Stated in the plan; the stretch row is printed unmet when it misses.
     - linearity_20kfps stretch row (not built yet)
   * - S1
     - While pulses are blanked the input current has no path, so with 15 pF the detector
       node stores about 1.9 pC, 14 extra counts in the next frame.
     - serious
     - While count is low or full is high, reset_path keeps S_in, S_az and S_rst closed
       and S_int open, so the diode-connected M1 sinks the current, and the acquisition
       starts from there.
     - input_cap bench in CI: each measured acquisition follows a whole communication phase
       entered from acquisition with the signal flowing
   * - S2
     - ninit released before count_late switched the stages could start a frame from a
       false count, and count_late had no maximum.
     - serious
     - ninit is released 80 ns after count rises and the first clk edge comes 100 ns after
       count falls. count_late comes from one slow inverter: 39 to 48 ns behind the rise of
       count and 30 to 35 ns behind its fall over the three corners. The logic bench runs
       the gate netlist at count_late delays of 15 and 60 ns.
     - logic bench, slow and fast gate views; timing bench (runs/timing.txt)
   * - S3
     - Offset droop within the limit shifts alternate frames by about 7 counts, which a
       linearity bench that reads everything in one phase cancels.
     - serious
     - Readings that are compared come from the same refresh phase, each phase with its own
       dark frame. The linearity bench runs both phases, and in the phase after a gain
       refresh the offset hold has drooped for a whole frame.
     - linearity bench in CI at every corner

Review of the first cut
-----------------------

The first whole-pixel cut was reviewed by reading its netlists, benches and records and by
short runs of the integrator core, the sink with mismatch, the power at full count and the
frame deck's solver statistics.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The integrator core lost about 8.7 ns of integration a count at 1 uA, mostly the
       comparator's 38 mV late trip, so its linearity was -5.3% at tt before quantisation.
     - serious
     - The comparator feeds a copy of its vint-side current back into its tail through a
       limit, and an advance network across Cint moves vint about 8 ns ahead of the charge.
     - core bench, rows core_linearity and core_delay at every corner
   * - F2
     - Every count kicked vbp by 14 to 17 mV, and the communication drift was read
       against a reference taken at the fall of count.
     - serious
     - The integrator load and the comparator tail sit under cascodes on vbpc, a decoupled
       cascode line from ptat_bias, in place of rppd filters, and the communication drift is
       read on the sink source against its mean over the 400 ns before count falls.
     - core bench, rows bias_ripple_vbp and bias_ripple_vbn; frame bench (comm_sink_na)
   * - F3
     - The sink amplifier offset had a sigma of 23 mV, and code 0 carried over 0.1 uA in
       14 of 30 samples at tt.
     - serious
     - The input pair builds in about -31 mV, the mirror is one long device a side, and the
       rppd is re-centred at 66 kohm.
     - signoff/sink_mismatch.toml, 30 samples at tt and ss_cold
   * - F4
     - The multi-frame benches put det at a fixed offset below vdd, so the dark residual
       was off by +63 and -95 nA at the extreme corners.
     - serious
     - The dark code comes from a sweep of the sink with the real input block holding det,
       and the sink and droop benches take det from a copy of the input block.
     - frame, linearity, input_cap, sink, droop and power benches
   * - F5
     - Switching took 280 fJ a count, mostly crowbar current in slowly driven gates.
     - serious
     - The comparator's decision node drives two inverters and its boost is off at rest,
       the set latch has a weak pull-up on cmp, and the one-shot's timing node is switched
       by s_az into one vbn unit. The switching_energy row holds the total at 100 fJ a count.
     - power bench, which prints its parts
   * - F6
     - input_rgc held 91 transistors in series stacks on vbn.
     - serious
     - ptat_bias makes a low-current line vbl, and the block's sinks are single long
       devices on it, 18 transistors in all.
     - stability and startup rows
   * - F7
     - No noise was estimated.
     - minor
     - A .noise bench of the input block, the sink loop and the comparator, with the kTC
       terms added by hand.
     - noise bench, printed as an estimate
   * - F8
     - The one-shot gave 24 to 28 ns, so M5 kept only about 0.14 V near full scale at
       ss_cold.
     - serious
     - The one-shot gives about 8.5, 12.9 and 6.8 ns at tt, ss_cold and ff_hot, and M5 keeps
       about 0.34 V at 1.42 uA at ss_cold on the core bench.
     - core bench (m5_vsd_min_mv); timing bench
   * - F9
     - A frame cost 5.7 CPU seconds a pulse and 70 minutes at tt.
     - serious
     - Fewer transistors and switching nodes a pulse, one solver copy with KLU, trtol 7, a
       1 ns step limit and a step guard, kept because the slice agrees with reltol 1e-5
       within 0.2% of the period at every corner. The budget is now counted in device
       evaluations a pulse (G8) and is still missed.
     - slice bench and its slice_period_error row; frame bench (evaluations a pulse); listed
       in signoff/pending
   * - F10
     - The whole pixel found no operating point at ss_cold.
     - serious
     - Frame decks start from the last point of a power-up run in the reset state, which
       holds every node for the operating point. The stops with timestep too small at pulse
       ends and decisions that followed are held off by KLU and a step guard
       (doc/failures/frame_timestep.md).
     - frame bench at every corner
   * - F11
     - The multi-frame benches were stopped by a 5 minute limit, and the frame's limit was
       tight for a slower host.
     - serious
     - The linearity and input_cap benches run in CI at every corner, and every bench has a
       limit of at least twice its recorded run.
     - runs/test.txt
   * - F12
     - The stability bench loaded the input block with a behavioural sink, and the timing
       bench drove full without a source impedance.
     - minor
     - The real dark_sink loads det in the stability bench, and full comes through 100 ohm.
     - stability and timing benches
   * - F13
     - Documents described circuits and runs that did not match the landed commit.
     - minor
     - The README and this table state what the landed benches do, and figures name their
       runs.
     - review of each landing

Review of the revised budgets
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The auto-zero shift and the lost integration both raise the charge per count with
       the signal, so they add.
     - serious
     - A constant time advance cancels both. It sits in the integrator feedback instead of
       at the comparator input, because a divider there needs an rppd of several Mohm whose
       own capacitance exceeds its C2.
     - core bench: charge per count flat within 1% from 44 nA to 1.42 uA
   * - V2
     - A sink amplifier offset sigma of 7 mV still failed code 0 in about 4 of 30 samples.
     - serious
     - About -31 mV built in, with about 8 mV sigma left.
     - signoff/sink_mismatch.toml
   * - V3
     - 1.5 ns of detection delay at ss_cold is beyond a weak-inversion input stage.
     - minor
     - The comparator aims at 3 ns and the advance cancels the constant part.
     - core_delay row, listed in signoff/pending at tt and ss_cold
   * - V4
     - A frame could not reach 10 CPU minutes by the stated levers.
     - minor
     - The frame budget is 15 CPU minutes.
     - frame bench (cpu_s_per_pulse); listed in signoff/pending
   * - V5
     - An rppd with a cmim across it into a bare gate delays the trip instead of advancing
       it.
     - minor
     - The advance network is a cmim with an rppd in series across Cint, reset with vint.
     - core bench

Review of the linearity landing
-------------------------------

The landing that met the core's linearity at the three corners was reviewed with independent
runs of the integrator core over mismatch, of each block's supply current and of the frame
deck's solver statistics.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Over ten mismatch samples the core was up to 4.7% from linear at tt and 5.9% at
       ss_cold, because the comparator's minimum-length mirrors made its slope-dependent
       trip point vary threefold.
     - serious
     - Diodes and mirrors at L of 0.5 um, 1:1 by size, with a boost limited on vbpc and no
       mirror current at rest.
     - signoff/core_mismatch.toml, core linearity at most 1.0% in every sample at tt and
       ss_cold
   * - G2
     - The comparator drew 1.19 uA at rest at ff_hot, its boost returned four times the
       vint-side current, and near the threshold it drew several microamps.
     - serious
     - Seven-unit tail under a cascode, boost of 0.59 of the mirrored current at balance,
       limited to about 0.7 uA.
     - comparator_static_typical and comparator_static rows; switching_energy row
   * - G3
     - The core bench read its periods just after start and printed an absolute error, and
       read the bias ripple at 1.04 uA only.
     - serious
     - The deck writes waveforms and a post script with known-answer tests takes the charge
       per count after the first two periods, prints the signed error, the ripple at 44 nA
       and 1.04 uA and the bias step when count rises.
     - core bench; tests/test_core_post.py
   * - G4
     - At the end of a pulse S_int closed before S_az opened at ss_cold, and S_in could
       close with S_az half on at ff_hot.
     - serious
     - Each drive signal is a gate whose input is the edge before it, and the pmos half of
       S_int has its own drive s_intb.
     - timing rows on every gap at both ends of a pulse
   * - G5
     - The core cells held about 14 mm of rppd in three bias filters.
     - serious
     - Cascodes on vbpc and a zero-vgs isolation device for the one-shot's sink replace the
       filters. ctia, comparator and reset_path hold 0.13 mm of rppd in all.
     - bias_ripple rows; area table of the README
   * - G6
     - radvance's own capacitance to substrate exceeded its share of the time advance, so the advance
       would move once extracted.
     - serious
     - Three quarters of the integrator's capacitance sit in cadvance and radvance is
       130 um, about four times shorter.
     - core bench; to be shown extracted with the drawn core
   * - G7
     - Each frame ran two solver copies and took the first that finished.
     - serious
     - One copy. A frame that stops fails its bench.
     - frame, linearity and input_cap benches
   * - G8
     - CPU seconds a pulse measured the host's load.
     - serious
     - The frame and slice benches print Newton iterations and device evaluations a pulse.
       The 170,000 budget is still missed.
     - frame and slice benches; signoff/pending
   * - G9
     - Power was 11.11 uW at tt, and the kit buffers of the logic view were counted twice.
     - serious
     - The buffers run on a supply of their own that the total leaves out, the power bench
       prints its parts, the comparator and reset path switch less.
     - power and switching_energy rows
   * - G10
     - The test record was an edited summary, and comments and notes described circuits
       that were no longer there.
     - serious
     - runs/test.txt is the verbatim output of the landed commit's clean-clone run, and
       comments state measured ratios and currents.
     - review of each landing
   * - G11
     - The slice's period error, count_late's delay and the comparator's static current
       gated nothing.
     - minor
     - Project rows for each.
     - slice_period_error, timing_count_late_rise and _fall, comparator_static rows
   * - G12
     - The linearity bench stopped when its dark frame read outside its range.
     - serious
     - The bench corrects the offset code by one secant step from its confirming dark frame.
     - linearity bench; tests/test_frames.py

Review of the repaired budgets
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A three-node comparator at L of 0.5 um needs about 4 uA during a decision for 3 ns.
     - minor
     - Long devices only where they set the branch ratios. The comparator and reset path
       share the 100 fJ a count.
     - core_delay row, pending at tt and ss_cold
   * - W2
     - A per-sample core bar of 1.5% left nothing for droop, phase and the extracted time advance.
     - serious
     - The bar is 1.0% in every sample, as at every corner.
     - signoff/core_mismatch.toml
   * - W3
     - Power closed at 10 uW only on nominal shares.
     - serious
     - Each block at its typical share, any new branch paid inside 9.5 uW.
     - power row
   * - W4
     - The pixel outside the core already neared 11,500 um2.
     - minor
     - An area line for each block, adding up to the pixel.
     - area table of the README (make area)
   * - W5
     - One copy at 170,000 evaluations a pulse and twenty core samples from power-up took
       CI to 85 to 120 minutes.
     - serious
     - Core samples start from an operating point, 1.42 uA stays nominal, input_cap is one
       frame a case, and CI runs the pixel's configuration with no more ngspice runs than
       cores and the others beside it in the idle scheduling class, within 90 minutes.
     - runs/test.txt
   * - W6
     - S_int's pmos half was gated by s_az, and S_az never opened after the pulse in which
       full rises.
     - serious
     - s_intb drives the pmos half, and the blanked state closes S_in from enable itself.
     - timing_full_state and timing_count_low_state rows
   * - W7
     - At offset code 0 and gain code 114 the holds drooped 53 and 11 mV at ff_hot.
     - serious
     - cs held at vrefo and a bootstrapped gain share.
     - droop_offset_codes, droop_gain_codes rows
   * - W8
     - Offset codes 1 to 500 drooped up to 78.6 mV at ff_hot through thin-oxide share devices.
     - serious
     - One share nmos that leaks picoamps at code 0 (W9), and junction trims.
     - droop_offset_codes over eight offset codes
   * - W9
     - That share nmos was thick-oxide, outside the devices that the requirements allow.
     - minor
     - A long thin-oxide nmos whose gate a capacitor takes below vss while off.
     - tests/test_device_kinds.py, droop_offset_codes
   * - W10
     - Linearity at ff_hot, 15.56%, was given as the row's figure, with the dark reading at 18
       counts, 14 under the trim's 32, at the g5 clamp.
     - minor
     - Documents give it as measured over-trimmed; the row stays open.
     - linearity row in signoff/pending
