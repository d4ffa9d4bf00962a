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
     - The lane deck carries both retimed pairs (state[15:0]). The model's sweep of the net count
       against offset at each corner comes with the model.
   * - R2
     - Idle judged from detector pulses. Once frequency lock converges the residual offset gives
       0 to 9 pulses a window, so live PRBS raises the failure flag in about 40 % of runs.
     - high
     - Idle is judged from data transitions in the data words, never from detector pulses.
     - Comes with the logic (cocotb cases at 0 ppm to 0.5 % offset and all-ones and all-zeros
       streams).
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
     - The lane bench prints the frequency error in ppm and the drift it predicts, and the drift
       measured in the run (row lane_drift, at most 0.1 UI). One recorded run at typical with the
       code one LSB off and no sigma-delta (bench lane_code_offset, schematic) predicted 0.383 UI
       of drift and measured 0.448 UI, with no error in the 127 bits.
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
     - A proportional cell in the DCO (prop_up, prop_dn) driven straight from the vote, at most
       two ck_div4 cycles after the demux.
     - The dco bench measures both proportional steps and their signs (C3). The model's limit
       cycle and the 10^6-bit run come with the model.
   * - R7
     - Training always began at band 3 fine 32, about 3 % from the rate, so lock time never saw
       a 10 % start.
     - medium
     - Start band and fine code are registers, and the model bench starts from the codes
       nearest 562.5 and 687.5 MHz.
     - Comes with the logic and the model.
   * - R8
     - Eight separate scan decks cost about 2,000 CPU seconds.
     - medium
     - One scan deck with one fill and 32 bits at each of eight phase steps.
     - Comes with the eye-scan sequencer. The CI wall time is recorded in the README.
   * - C1
     - A swapped pair of state bits, or edge words that slip one DCO cycle against the data
       words, passes every data-only check while the detector turns the wrong way.
     - high
     - The transistor lane's state and edge words are decoded and fed to the reference
       four-state and bang-bang detectors.
     - The directions bench runs four short transistor lane decks in one session: the DCO
       20 fine LSB (about 4 %) slow and fast, and the data 0.2 UI early and late. Rows
       detector_dco_slow, detector_dco_fast, bang_bang_data_early and bang_bang_data_late require
       the right sign each time. The lane bench also prints both counts.
   * - C2
     - After the driver stops, opposite sampler offsets make an idle input read 1010..., and
       balanced early and late votes keep the lock flag up.
     - high
     - Transitions are counted within the D0 words and within the D180 words separately, and
       both must pass the threshold.
     - Comes with the logic (idle cases with opposite sampler offsets and with noise).
   * - C3
     - The proportional step's sign and size were only assumed. Swapped prop_up and prop_dn
       give positive feedback, and a step of 600 ppm cannot follow 0.2 UIpp at 2 MHz.
     - high
     - The dco bench measures f with prop_up, prop_dn and neither at every corner and fails on
       a wrong sign.
     - dco bench rows on the schematic at every corner. The model takes the measured step when
       it is built.
   * - C4
     - With no defined input delay, demux words that change 0.15 ns after ck_div4 can race a
       0.3 ns clock tree in the logic while hold slack reads positive.
     - medium
     - The demux bench measures its minimum and maximum output delay from the ck_div4 pin at
       each corner. The flow takes them as input delays.
     - demux bench at every corner. The flow comes with the logic.
