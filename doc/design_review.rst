Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked cases
through it by hand and with short behavioural counts of the detector, and ran no circuit
simulation. Each finding below was fixed in the plan with no limit eased. A second reading of the
plan and the specification added the cases C1 to C4. The last column names the run or test that
covers each case, or says that it comes with a part not built yet. Parts not built yet are listed
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Retiming the state on ph0 alone samples it once every 1.6 ns. At a DCO 20 % slow the
       phasor turns half a turn between samples, the net count changes sign, and the band search
       walks away from the rate.
     - high
     - The state encoder retimes s0 and s1 on both edges of ck_I (ck0 and ck4), and four state
       streams are demultiplexed. The count keeps its sign from -33 % to +100 %.
     - The model bench sweeps the four-state net count over every code within -30 % to +30 %
       of the rate on the corner's DCO curve and prints net_count_sign_ok (row net_count_sign,
       every corner). The cocotb case calibration_out_of_reach drives data 40 % slow, where the
       count aliases beyond about +50 % DCO offset, and the logic must end in a time-out.
   * - R2
     - Idle judged from detector pulses. Once frequency lock converges the residual offset gives
       0 to 9 pulses a window, so live PRBS raises the failure flag in about 40 % of runs.
     - high
     - Idle is judged from data transitions in the data words, never from detector pulses.
     - cocotb cases prbs7_small_offsets_lock (DCO 0, 0.01, 0.05 and 0.5 % from the rate, all
       lock with no failure flag) and idle_constant_bits (zeros and ones fail with cause idle), in
       the rtl bench (rows logic_failures and logic_cases).
   * - R3
     - The open-loop lane on a snapshot code drifts up to 0.7 UI over 187 bits, past the half
       eye at slow.
     - high
     - The lane takes the band and fine code from its own DCO search and measures the DCO period
       in a 24 ns pre-run of the same deck (from 10 ns, once start-up has settled). When the
       lane's loading moves the target to another code, a second pre-run measures that code. A
       first-order sigma-delta then runs between the two fine codes around the target, and the
       data is centred on the edge samplers in the middle of the compared bits after 24 bits of
       fill.
     - The lane's codes now come from the logic trained on the model (D8, E1). The lane replays
       the band and the fine-code sequence of the last lock window, measures both codes of the
       pair in a pre-run of the same deck and centres the data on the edge samplers' decision
       instant in the middle of the compared bits. It prints the drift predicted from the
       pre-run and the drift from the period measured over the compared bits (row lane_drift, at
       most 0.1 UI), and the frequency against the model's (row lane_model_frequency).
   * - R4
     - A driver idling on a bit charges the board capacitors to half the swing, an offset that
       lasts the whole run.
     - high
     - Both driver legs sit at the common mode from the operating point until the first bit, in
       the pre-run too.
     - The lane bench prints the mean differential at the CTLE input over the compared bits
       (at most 5 mV). A unit test of that measurement flags a synthetic DC offset.
   * - R5
     - A DCO span of 1.74 misses the 1.773 that 560 to 690 MHz needs at a spread of 18 %.
     - high
     - Band step 7.5 %, fine range 12.6 %, span 1.87. The logic is timed for a 1.25 GHz DCO.
     - The dco bench at every corner prints its margins to 560 and 690 MHz. The extracted DCO and
       the flow rows come later.
   * - R6
     - One fine LSB of proportional step through 4 to 5 cycles of latency gives a limit cycle of
       about 0.09 UI.
     - medium
     - A proportional cell in the DCO (prop_up, prop_dn) registered straight from the vote, one
       ck_div4 cycle after the demux, and driven on alternate votes for the first six votes of
       each sign (register PROP).
     - The proportional path answers one ck_div4 cycle after the word reaches the logic (cocotb
       case proportional_path_latency). The model bench prints the peak phase excursion in lock
       with jitter off (row lock_phase_error, at most 0.045 UI) and the 10^6-bit runs with jitter
       (row ber_errors).
   * - R7
     - Training always began at band 3 fine 32, about 3 % from the rate, so lock time never saw
       a 10 % start.
     - medium
     - Start band and fine code are registers, and the model bench starts from the codes
       nearest 562.5 and 687.5 MHz.
     - cocotb cases first_window_on_start_codes and lock_from_ten_percent_starts. The model
       bench loads the codes nearest 562.5 and 687.5 MHz on the corner's own curve, prints both
       start frequencies and holds the longer lock (row lock_time).
   * - R8
     - Eight separate scan decks cost about 2,000 CPU seconds.
     - medium
     - One scan deck with one fill and 32 bits at each of eight phase steps.
     - The scan bench (``naklock.scan_bench``) runs one transistor deck with 24 bits of fill
       and 32 UI at each of the eight phase steps, a dropped word after each change, and prints
       its bits and CPU seconds. It is written and its measurements are tested, but it has not
       yet run end to end in CI. The CI wall time is recorded in the README.
   * - C1
     - A swapped pair of state bits, or edge words that slip one DCO cycle against the data
       words, passes every data-only check while the detector turns the wrong way.
     - high
     - The transistor lane's state and edge words are decoded and fed to the reference
       four-state and bang-bang detectors.
     - The directions bench runs four short transistor lane decks side by side after one
       pre-run: the DCO 20 fine LSB (about 4 %) slow and fast, and the data 0.2 UI early and
       late. Rows
       detector_dco_slow, detector_dco_fast, bang_bang_data_early and bang_bang_data_late require
       the right sign each time. The lane bench also prints both counts.
   * - C2
     - After the driver stops, opposite sampler offsets make an idle input read 1010..., and
       balanced early and late votes keep the lock flag up.
     - high
     - Transitions are counted within the D0 words and within the D180 words separately, and
       both must pass the threshold.
     - cocotb case idle_opposite_offsets (offsets of +10 mV on D0 and -10 mV on D180 read
       0101... on an idle input and fail with cause idle), and noise_never_locks (E5).
   * - C3
     - The proportional step's sign and size were only assumed. Swapped prop_up and prop_dn
       give positive feedback, and a step of 600 ppm cannot follow 0.2 UIpp at 2 MHz.
     - high
     - The dco bench measures f with prop_up, prop_dn and neither at every corner and fails on
       a wrong sign.
     - dco bench rows dco_prop_up and dco_prop_dn on the schematic at every corner, with the
       lane's clock loads. The model takes both steps as a share of f from the DCO curve run.
   * - C4
     - With no defined input delay, demux words that change 0.15 ns after ck_div4 can race a
       0.3 ns clock tree in the logic while hold slack reads positive.
     - medium
     - The demux bench measures its minimum and maximum output delay from the ck_div4 pin at
       each corner. The flow takes them as input delays.
     - demux bench at every corner. The flow's constraints take the latest output delay
       (245.5 ps at slow, -40 C) as the maximum and the earliest (110.1 ps at fast, -40 C) as the
       minimum input delay of every demux word (``flow/constraint.sdc``); the recorded flow run
       met hold at both corners (0.241 and 0.070 ns).

Review of the first lane
------------------------

The landed transistor lane was reviewed before the logic and the model were planned in detail.
The cases below were fixed in the plan and are covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The DCO misses 625 MHz at the crossings that the specification's ranges allow: at ff,
       125 C the lowest code runs at 723 to 791 MHz, at ss, -40 C the highest reaches 562 to
       635 MHz.
     - high
     - The DCO takes its current from a core of its own in the bias block (I = Vgs/R on
       res_high_po) through its own diode and RC filter; the current falls with temperature,
       which matched the first-cut ring (12 % faster from -40 to 125 C at a fixed current).
       Sixteen bands of binary capacitors and a fine range of 14 to 20 % cover what process
       spreads. The drawn ring carries about 67 fF of wire a phase, so the ring, its bias and
       current are 2.25 to 2.5 times the first cut and the band bank 1.6 times; the drawn ring
       is nearly flat in temperature at a fixed current, so the fast corner's cold end sets the
       lowest code.
     - Rows dco_low, dco_high, dco_overlap, dco_prop_up and dco_prop_dn at every corner, at
       both temperature ends of each (``*_slow_cold``, ``*_fast_hot``, ``*_typical_ends``) and
       at both passive crossings (``signoff/crossings.toml``), on the extracted DCO with the
       schematic clock buffers and bias. ``signoff/dco.toml`` holds dco_overlap_extracted with
       DRC, LVS and the layout fault. ``make dco-crossings`` runs both supply ends.
   * - D2
     - The latched state ph_k = ph_(k+4) is stable at every corner, and nothing clocked from the
       DCO can recover it.
     - high
     - Two NAND4 gates detect all even or all odd phases high, which happens only in the
       latched state, and assert the stop devices of ph0 and ph4 until the ring leaves it. The
       gates cost about 2.3 % of f at the centre code on the first-cut ring. The stop must let go
       in well under one lap of the ring, or the single edge it launched runs round and the ring
       lands in the opposite latched state; on the extracted ring at ff minimum gates held it
       that long, so the detect and stop gates are 1 to 5 um wide.
     - The startup bench starts the ring from both latched polarities at the lowest and highest
       codes and from enable at both fine ends of every band, and counts failed starts (row
       dco_startup at every corner, dco_startup_slow_cold and dco_startup_fast_hot in CI,
       ``make dco-startup-grid`` at both temperature and supply ends of every corner).
   * - D3
     - The lane's trtol of 20 with bypass gave the DCO 6.7 ps rms of cycle jitter, and the period
       modulation blamed on the shared bias was numerical.
     - high
     - One option set for every deck that makes or uses the DCO curve: trtol 7, a 7 ps maximum
       step and no bypass (``naklock/spice.py``).
     - ``make accuracy`` (recorded run, typical, DCO deck with the lane's loads): within 109 ppm
       of trtol 1 with a 5 ps step at band 3 fine 32, band 7 fine 63 and band 0 fine 0, at most
       0.16 ps of period jitter. The 50 ps step was 3,249 ppm off at band 7 fine 63. With PRBS
       on the lane the period moves 0.0046 % from one 10 ns window to the next (0.0047 % without
       data), so the 0.2 % of the first lane was numerical. On the sixteen-band DCO with its own
       bias core, band 10 fine 32 moves 0.0101 % from window to window with PRBS on the lane and
       has 0.157 ps rms of period jitter (0.135 ps idle), against the 2 ps budget (``naklock.accuracy
       modulation``, typical, schematic, one recorded run).
   * - D4
     - The samplers decide after their clock pin, so the centred lane voted 2 early against 78
       late.
     - medium
     - Measure the effective sampling instant at each corner; the model and the lane's alignment
       use it.
     - The sampler bench prints instant_ps at every corner and both temperature ends (row
       sampler_instant). ``naklock.blocks.sampling_instant`` gives the model the same figure with
       the lane's clock buffer, and the lane centres the data on clock edge plus that instant and
       prints its early and late votes.
   * - D5
     - At slow the CTLE tail had 53 mV above Vdsat and the limiting amplifier's second tail sat in
       triode.
     - medium
     - lvt input pair and a wider tail in the CTLE; lvt pairs in limiting-amplifier stages two
       and three, tails at l = 0.3 um and low current density.
     - Rows ctle_tail_headroom and la_tail1_headroom to la_tail3_headroom (at least 100 mV) at
       every corner, both temperature ends and both passive crossings; ``make crossings-supply``.
   * - D6
     - The sampler and offset benches drove 1.2 V of common mode at every corner, 0.3 V away from
       the CTLE's output at fast.
     - medium
     - The benches hold a termination, bias and CTLE whose operating point sets the sampler's
       input common mode.
     - Rows sampler_resolve and sampler_offset at the CTLE's common mode (1.37 V typical,
       1.19 V slow, 1.52 V fast).
   * - D7
     - The termination read 128 ohm at slow and 79 ohm at fast.
     - medium
     - 65 ohm base legs and three switched differential legs driven by term_trim, the code chosen
       by the termination bench from the measured resistance.
     - Rows termination_resistance (1 kHz) and termination_resistance_625 at every corner, both
       temperature ends and both passive crossings.
   * - D8
     - The model's DCO curve came from a bench loading each phase with 100 fF, and the lane at
       the same code ran about 3,000 ppm away.
     - high
     - The DCO bench loads every phase with the lane's wire estimate and the measured pin loads
       of the lane's cells.
     - A recorded run (``make accuracy``, bench loads) lands 56 ppm from a fixture of the real
       cells. The lane prints its frequency over the compared bits against the model's (row
       lane_model_frequency, at most 500 ppm).
   * - D9
     - Seven block benches had no row, so CI never ran them.
     - medium
     - A project row for each budget of the plan.
     - Rows on ctle peaking and common mode, limiting-amplifier gain, bandwidth and duty cycle,
       bias currents and headroom, det_flop resolution, state_encoder timing and resolution,
       phase_mux spread (also under mismatch), divider ratios, alignment and delay, at every
       corner and both temperature ends. det_flop_resolve (ss cold) and state_encoder_resolution
       are missed and on the pending list.

Review of the next pieces of work
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The model's codes do not carry over to the lane: bypass alone moved the DCO by 0.46 %, and
       a curve drawn from the band ends was 2,190 ppm off at fine 31.
     - high
     - One option set in every deck that makes or uses the curve. The curve adds the centre
       code of each band that reaches the rate. After a first training the landing codes are
       measured on the DCO deck, the curve is anchored there and the logic is trained again, so
       the codes handed to the lane are measured ones.
     - The lane prints lane_model_ppm over the compared bits (row lane_model_frequency) and the
       curve's error at the landing codes before anchoring (curve_error_*). A recorded check of
       the curve at a code it does not use: 284 ppm at band 3 fine 16 (typical).
   * - E2
     - Temperature compensation alone cannot cover 560 to 690 MHz, because process spreads the
       ring 1.8 times at one temperature.
     - high
     - Four band bits, with BAND_WIDTH a parameter of the logic, the model and the registers,
       and band_min and band_max resets of 3 and 13: band 3 at fine 0 runs under 625 MHz at
       every corner, and band 13 stays under 1.25 GHz at fine 63 at fast (the dco bench prints
       band_low_reach and band_ceiling at every corner).
     - The DCO rows of D1. The logic bench runs on a sixteen-band curve and has a case where
       band_max stops the search short of the rate.
   * - E3
     - A fault in the DCO's fine bits stops reaching the model once the DCO is drawn, and a
       crash of the model bench is no catch.
     - medium
     - The model-moving fault goes into a block that stays schematic, and a failed training or a
       closed eye comes out as figures.
     - Fault ctle_degeneration_cap (the CTLE capacitor a hundred times too small) fails row
       model_eye_height, the model's slicer-input eye on the transistor CTLE's pulse, a bench of
       about 40 CPU s a corner (11.8 mV against 366 mV at typical with the fault). The fault also
       fails ber_errors (the clean-clone CI run of the previous release), but a fault reruns its
       row at every corner, and the whole model bench added 17 minutes to CI there. A training that does not lock prints its time-out as the lock time and counts
       every bit of its error run as an error, and the limiting amplifier's delay falls back to a
       correlation when a small eye leaves crossings unanswered.
   * - E4
     - At the quoted accuracy the lane, directions, scan and crossing runs add up to about
       15,000 CPU s.
     - medium
     - The supply crossings and the full start-up grid are make targets whose results are
       recorded; CI runs the two worst DCO crossings.
     - ``make crossings-supply``, ``make crossings-clocking`` and ``make dco-crossings``, recorded
       in the notes. CI's wall time is in the README.
   * - E5
     - Noise passes the transition test, and its net count ends frequency lock for 12 to 40 % of
       seeds.
     - medium
     - Opposite-state jumps are counted; frequency lock ends and lock is flagged only while they
       are few, and many jumps a window after the band search count as no data.
     - cocotb case noise_never_locks: 20 seeds, none locks, all fail with cause noise.

Review of the logic, the drawn DCO and the first flow
-----------------------------------------------------

This review synthesised the logic against the slow Liberty, ran four block benches at ss cold,
analysed the lane's waveforms from a clean-clone CI run and reran the model's acquisition.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The logic was written as serial loops and 16-bit sums in one ck_div4 cycle. At
       ss_100C_1v60 the PRBS checker's seeding run was 142 cells deep (-45.6 ns), the detector,
       activity and training sums -7.5 to -11.7 ns, the loop filter's shift into the integrator
       -10.7 ns and the vote into prop_up -4.7 ns.
     - high
     - Word-parallel logic. The PRBS word is predicted from a fixed matrix and its errors counted
       by a popcount tree; every per-word count is registered before it is added to a 12-bit
       window sum; once-a-window arithmetic and training's judgements take registered cycles; the
       slot votes are registered and the majority follows a cycle later, so prop_up and prop_dn
       leave their flops two ck_div4 cycles after the demux word; the register port is
       registered; no adder map in the flow.
     - ``make rtl-timing`` (synthesis at the slow Liberty before the flow) and the flow bench's
       rows flow_setup_slow, flow_hold_slow, flow_setup_fast and flow_hold_fast in CI. The cocotb
       case proportional_path_latency checks the two-cycle latency and the ramp.
   * - F2
     - The eye scan stored a 128 x 8 count map (1,069 of 1,929 flops), and the flow took 68
       minutes on two threads.
     - high
     - One count register. The sequencer holds each point until software reads its count and
       writes SCAN_COUNT.
     - The flow bench prints the placed cell count and its wall and CPU seconds. The cocotb cases
       eye_scan_known_eye and eye_scan_directed_counts read every point through the handshake.
   * - F3
     - scan_cap was unconstrained, the scan controls were timed on the wrong clock, the register
       read passed combinationally from port to port, and repair after global routing was
       skipped.
     - medium
     - The scan controls are constrained on their clock with a multicycle of two, the read is
       registered, repair after global routing is on, four threads are fixed, utilisation is
       near 50 % and the vote's pins are placed together.
     - The flow bench prints the unconstrained endpoints from check_setup and the repair steps it
       ran, and fails on a missing report.
   * - F4
     - The acquisition speed-up compared whole trainings that share a sign-only band search, on a
       loop unlike the RTL's, and counted a 200 us time-out as an acquisition time.
     - high
     - The fine pull-in on one band from 1 %, 3 % and the band's edge, both detectors at the same
       gain a pulse (a window gain of 0.1), timed by the fitted time constant of the frequency
       error and by the first entry within 0.2 %, with a time-out of 1,000 windows. A start that
       does not acquire makes the figure 0. The band search is timed apart.
     - The model bench prints acquisition_speedup with each start's times, flags and the gain at
       every corner. The cocotb case rotation_counts_match_model checks that the model's
       four-state counts equal the RTL's on the same state words.
   * - F5
     - lock_phase_error was one landing's sample, and the fine LSB of 0.26 to 0.35 % dithers the
       phase by 0.028 UI a word.
     - medium
     - The row is judged on the worst of five landings. The band steps and the fine LSB come with
       the DCO's redraw.
     - The model bench prints each landing's phase error and the worst (row lock_phase_error,
       every corner, on the redrawn DCO's extraction). The bands now step by an even ratio through
       band legs and band capacitors together. The fine LSB (0.105 to 0.21 % over the corners and
       crossings) and the proportional step under 0.10 % at slow are pending as dco_fine_lsb.
   * - F6
     - The DET flop's latch regenerates with a 94 to 111 ps time constant at ss, -40 °C.
     - medium
     - Low-threshold latch inverters and keepers, about 29 ps at ss cold on a scratch deck.
     - Row det_flop_tau at every corner and both temperature ends, its limit set by the rate of
       wrong states, with det_flop_resolve (det_flop bench behind the limiting amplifier). Both
       stay pending at ss, -40 °C: the flop settles in 435 ps there against 400 ps, and the rr and
       fr pairs give no logarithmic fit, while ff, 125 °C fits at 30.9 ps.
   * - F7
     - The state encoder's TSPC retimers never regenerate at ss cold.
     - medium
     - StrongARM and SR latch retimers budgeted on 0.4 ns.
     - Every state_encoder row at both temperature ends, on a bench that clocks the encoder
       through the lane's clock buffers, loads it with demuxes and toggles q0 and q90 together
       near the retiming edge (state_encoder_resolution, state_encoder_setup at most 100 ps).
   * - F8
     - The scan DAC's bits are set by junction and switch sizes (DNL up to +5.7 LSB).
     - medium
     - Identical unit cells steered to an integrating node or a dump node.
     - Unit cells now steer their current between the gates of an offset pair, and rows
       scan_dac_dnl and scan_dac_min_step are met. The range is pending as scan_dac_range_plus and
       scan_dac_range_minus.
   * - F9
     - Benches load blocks with stand-ins for their neighbours.
     - medium
     - Each bench drives and loads its block with the real neighbours.
     - The offset and scan_offset benches load the sampler's q with a demux through 10 fF. The
       det_flop bench drives its four flops from the limiting amplifier behind the CTLE and from
       clock buffers, with the state encoder as load. The state_encoder bench clocks the encoder
       through the lane's clock buffers with the lane's clock load, loads it with demuxes and
       toggles q0 and q90 together near the retiming edge.
   * - F10
     - The lane's centred run votes mostly late: the PRBS rows are met away from the loop's own
       phase.
     - medium
     - Align on the median crossing against the edge samplers' decision over the compared bits:
       crossings predicted from the pre-run's bit response, the clock carried on the anchored
       model's frequencies, one rerun when the run lands more than 10 ps off, votes counted over
       the compared bits only.
     - Rows lane_crossing_alignment (within 15 ps) and lane_vote_balance (early share 0.25 to
       0.75) at every corner, and the lane's horizontal margins on each side of the data
       samplers' decision. CI run of ca915f5: -5.7, +1.7 and +6.5 ps with no rerun, votes 27/36,
       32/31 and 22/41. The directions bench aligns the same way (-164.6 and +130.4 ps for data
       0.2 UI early and late).
   * - F11
     - dco_overlap_extracted was never measured, because its bench holds undrawn cells.
     - medium
     - A bench on the DCO alone: its bias from a bench mirror of the bias block's output device
       with the reference that the bias block gives at each corner, and each phase loaded by the
       clock buffer's first three stages and their wire.
     - dco_overlap_extracted met in ``signoff/dco.toml``: 13.2, 10.2 and 18.9 % (CI run of
       ca915f5, SIGNOFF PASS).
   * - F12
     - CI took 51 to 80 minutes, with the configurations each on all eight cores and the
       directions decks one after another.
     - high
     - The configurations share the cores, and the four direction decks run side by side.
     - ``signoff run -j`` 8, 1 and 1 and eight core slots (``naklock.cores``), two of them kept
       for the lane and scan benches, and two direction decks side by side. The clean-clone CI
       run of dd7920f took 25.5 minutes and 10,098 CPU s, 1.56 and 10.3 typical lane benches
       (the run of ca915f5, without the kept slots and on another machine: 52.9 minutes, 1.74 and
       10.7 lanes). The README has its CPU table by bench, and cpu_budget in
       ``signoff/pending`` names the budgets still missed and the scan as the last bench.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A pipelined vote adds a cycle of latency, about 0.015 UI of limit cycle, and different
       seeds give one landing because the row runs with jitter off.
     - high
     - The vote stays in one cycle only where it closes at the slow Liberty. Landings differ by
       a curve shift of -0.2 to +0.2 % in 0.1 % steps. A rerun forced by the latency is recorded
       as its cost, not as an attempt.
     - lock_phase_error as the worst of five landings at every corner, with the latency as
       built; the cost is recorded in ``signoff/pending``.
   * - G2
     - 45 minutes of CI holds about 19,000 CPU s, and the flow and the scan must still fit.
     - high
     - A CPU budget of 19,000 CPU s in CI with at least 5,000 CPU s cut.
     - CI fell from 23,368 to 19,580 CPU s with the flow and the scan in it: the scan DAC sweep,
       the offset deck, the start-up bench, the dco bench, the directions bench, four block decks
       and the lane's training curve were cut, each checked against its old figures (README,
       Cost). A DC measure of the scan DAC and shorter offset ramps in the block runs were tried
       and not kept (Design failures). The clean-clone CI run of dd7920f, whose simulation
       sessions save only their probes, took 25.5 minutes and 10,098 CPU s (README, Cost).
   * - G3
     - The scan's two CPU caps exclude each other.
     - medium
     - A one-dimensional transistor scan at offset code 0; the two-dimensional plot from the
       model.
     - The scan bench in CI at typical: scan.width_error_ui 0.078 UI (0.75 against the lane's
       0.67 UI), 64 decisions, deck 853 CPU s and 1,057 with its training in the clean-clone CI
       run of dd7920f (1,400 and 1,816 CPU s in the run of ca915f5 on another machine). The
       scan is the last bench of CI (cpu_budget). ``make figures`` draws the two-dimensional
       plot on the model with the measured DAC and offsets, and ``make scan-2d`` is the
       transistor scan at a few offset codes.
   * - G4
     - At the RTL's gain the four-state loop settles in one window, so the figure counts windows,
       not pulse rates.
     - medium
     - A window gain near 0.1, the comparison's own time-out, fitted time constants and first
       entries, and the gain printed.
     - acquisition_speedup with each start's times, flags and gain (model bench, every corner).
   * - G5
     - The band_min and band_max resets were fitted to the uneven bands and would be wrong on
       even steps.
     - medium
     - Resets derived from the redrawn curve at every corner and crossing.
     - The dco bench prints the frequency at band_min's lowest and band_max's highest code (rows
       dco_band_min_low and dco_band_max_high at every corner, temperature end and passive
       crossing, and in the DCO-alone configuration). The rtl bench runs on the new resets.
   * - G6
     - Datasheet and README carried the first DCO drawing's figures; the reset termination and lock
       lost after a temperature change were undocumented.
     - medium
     - Tables from the shipped DCO's CI run; trim and retraining sentences.
     - Datasheet Operation, Registers, Power; README Results.
