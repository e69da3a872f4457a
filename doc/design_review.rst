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
     - input_cap bench over two consecutive frames, outside CI (runs/input-cap.txt)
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
       dark frame. The linearity bench runs both phases, each measured frame one frame
       after the refresh of the other hold, so the droop of that hold is in it.
     - linearity bench, outside CI (runs/linearity.txt)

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
     - The comparator feeds twice its vint-side current back into its tail, up to 800 nA,
       and an advance network across Cint moves vint by about 5 ns.
     - core bench, rows core_linearity and core_delay at every corner
   * - F2
     - Every count kicked vbp by 14 to 17 mV, and the communication drift was read
       against a reference taken at the fall of count.
     - serious
     - The comparator tail and integrator load gates take vbp through 300 um rppd filters,
       and the communication drift is read on the sink source against its mean over the
       400 ns before count falls.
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
     - The comparator output is a current-limited stage, the one-shot's slow node drives
       a starved inverter, and the switch drive is three nodes. The one-shot's timing node
       falls through a minimum switch into a filtered vbn sink in place of a 0.15u/20u
       device on q: 218 fJ a count at tt (runs/test.txt), still above the plan's 100 fJ.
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
     - The one-shot gives 9.4, 13.0 and 6.6 ns at tt, ss_cold and ff_hot (runs/timing.txt),
       and M5 keeps 0.34 V at 1.42 uA at ss_cold on the core bench.
     - core bench (m5_vsd_min_mv); timing bench
   * - F9
     - A frame cost 5.7 CPU seconds a pulse and 70 minutes at tt.
     - serious
     - Fewer transistors and switching nodes a pulse, and a one-shot whose timing node is
       no longer driven above the supply. KLU, trtol 7 and a step guard agree with reltol
       1e-5 within 0.022%; looser settings were tried and rejected, because they moved the
       period by up to 3.4%. A frame at tt costs 2839 CPU s in CI (3.70 s a pulse), and CI
       takes 53 minutes.
     - slice bench and runs/solver.txt; frame bench (cpu_s_per_pulse); the 15 minute budget
       is still missed and listed in signoff/pending
   * - F10
     - The whole pixel found no operating point at ss_cold.
     - serious
     - Frame decks start from the last point of a power-up run in the reset state, which
       holds every node for the operating point. The long frames at ss_cold and ff_hot then
       stopped with timestep too small at pulse ends and decisions; the frame decks now use
       KLU and a step guard, and a second copy at trtol 1 runs beside each frame
       (doc/failures/frame_timestep.md).
     - frame bench at every corner
   * - F11
     - The multi-frame benches were stopped by a 5 minute limit, and the frame's limit was
       tight for a slower host.
     - serious
     - The linearity and input_cap benches run outside CI in benches/long.toml with limits
       of twice their runs, and every CI bench has at least twice its run time.
     - runs/test.txt, runs/linearity.txt, runs/input-cap.txt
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
