naklock datasheet
=================

naklock is a reference-less 1.25 Gb/s NRZ receiver slice on SKY130 for an accelerator's host
link. It takes a differential input from the pads to a 16-bit word at 78.125 MHz. The clock is
recovered from the data alone: a four-state rotational frequency detector pulls an eight-phase
ring DCO onto the data rate, and a bang-bang phase loop then holds it. PRBS7 and PRBS31 checking
and a two-dimensional eye scan are built in. All clocking is half rate, so the DCO runs at
625 MHz and each of its eight phases is 0.25 UI from the next.

The analog blocks are hand-written SPICE on the kit's devices, the DCO is drawn in Magic and
simulated from its extraction, and the logic is synthesisable SystemVerilog. Every figure below
names the run that made it and its view: model, RTL, schematic, or the extracted DCO with the
other blocks as schematics.

Block diagram
-------------

::

   pads -- termination (term_trim) -- CTLE (peak) --+-- samplers D0, E90, D180, E270 (ck0, ck2, ck4, ck6)
                                                     +-- scan sampler (phase mux, offset DAC)
                                                     +-- limiting amplifier -- 4 DET flops -- state encoder
                                                                              |
                               demux 1:4 of data, edge, state and scan at ck_div4 (156.25 MHz)
                                                                              |
      logic: deserialiser, bang-bang vote, PI filter, four-state detector, training,
             PRBS checker, eye-scan sequencer, registers -- word[15:0] at ck_div8
                                                                              |
      band[3:0], fine[5:0], prop_up, prop_dn --> DCO (8 phases) --> 8 clock buffers

The four samplers take data at 0 and 180 degrees and edges at 90 and 270 degrees of the DCO
period. The limiting amplifier drives four double-edge flip-flops that sample the 0, 45, 90 and
135 degree taps on every data edge, and their XOR pairs form the two-bit phase state that the
four-state detector reads. A fifth sampler with its own 8:1 phase mux and offset DAC scans the
eye in phase and threshold.

Operation
---------

After reset the logic trains the lane by itself:

1. The band search steps from the start band toward the sign of the detector's net pulse count
   over 2 us windows until the sign flips, then bisects between the last two bands.
2. Frequency lock integrates the fine code on the net count until it stays below NET_LIMIT for
   three windows. At a fine-code rail the band moves by one.
3. Phase lock hands the fine code to the proportional-integral loop. The proportional path drives
   prop_up and prop_dn straight from the three-level majority of eight bang-bang votes.
4. Lock is flagged when early and late votes balance and the net count stays small.

Every step has a time-out. An input with too few transitions within the D0 or the D180 words,
or with many opposite-state jumps (noise), raises the failure flag with its cause.

Training ends with the band held, and from then on only the fine code follows the DCO as it
drifts. A large enough change of temperature after training can take the fine code to a rail:
lock then drops, and the failure flag rises when phase lock does not return within its
time-out. Software then restarts training with CONTROL[0].

The eye scan runs in lock. A start steps scan_sel through the eight phases at each offset code
of SCAN_RANGE and counts scan-to-data mismatches over SCAN_WORDS demux words a point. The
sequencer runs on ck_div8 and takes two demux words a cycle. It holds each point's count until
software has read it, so the scan needs no map. Each scan bit is compared with the data bit whose
sample is nearest, so the counts hold the D0 eye from edge to edge (phases 6, 7, 0, 1, 2) and the
middle of the D180 eye (3, 4, 5).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply vdd
     - 1.71 to 1.89 V
   * - Temperature
     - -40 to 125 C
   * - Data rate
     - 1.25 Gb/s, +-300 ppm against the DCO's trained code
   * - Input
     - 800 mVppd from 50 ohm a side with 100 ps edges, through 60 cm of narrow FR-4 stripline and
       two packages (15 dB at 625 MHz), 200 fF of pad and ESD capacitance at each end
   * - Data
     - PRBS7 or PRBS31 for the checker, any DC-balanced stream with at least 64 transitions a
       2 us window within D0 and within D180 for training

The corners are typical (tt, 1.80 V, 27 C), slow (ss, 1.71 V, 125 C, resistors and capacitors
high) and fast (ff, 1.89 V, -40 C, low). Block rows are also run at both temperature ends of
each corner and at the passive crossings (ss with low and ff with high resistors and
capacitors).

Pins
----

Analog slice (``rx_lane``):

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - inp, inn
     - in
     - differential data from the pads
   * - band[3:0], fine[5:0]
     - in
     - DCO band and fine codes
   * - prop_up, prop_dn
     - in
     - DCO proportional steps, up while prop_up is high, down while prop_dn is high
   * - enable
     - in
     - DCO enable
   * - peak[2:0], term_trim[2:0]
     - in
     - CTLE peaking code and termination trim
   * - scan_sel[2:0], scan_cap
     - in
     - scan phase and the capture clock of the scan bit (ck4 when high)
   * - off[5:0], offsign
     - in
     - scan sampler offset code and sign
   * - rst_n
     - in
     - divider reset, active low
   * - data[7:0], edge[7:0], state[15:0], scan[3:0]
     - out
     - demultiplexed samples at ck_div4
   * - ck_div4, ck_div8
     - out
     - 156.25 MHz and 78.125 MHz clocks
   * - vdd, vss
     - supply
     - 1.8 V and ground

Logic (``naklock_logic``):

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Clock
     - Description
   * - ck_div4, ck_div8, rst_n
     - in
     -
     - clocks from the slice and the asynchronous reset, synchronised in each domain
   * - data_in[7:0], edge_in[7:0], state_in[15:0], scan_in[3:0]
     - in
     - ck_div4
     - the slice's demultiplexed samples
   * - band[3:0], fine[5:0], prop_up, prop_dn
     - out
     - ck_div4
     - DCO codes
   * - peak[2:0], term_trim[2:0]
     - out
     - ck_div8
     - front-end codes from the registers
   * - scan_sel[2:0], scan_offset[5:0], scan_offsign, scan_cap
     - out
     - ck_div8
     - scan sampler controls, from the sequencer during a scan and from the registers outside one
   * - word[15:0]
     - out
     - ck_div8
     - received word, the first bit received in word[0]
   * - lock, fail
     - out
     - ck_div8
     - training status
   * - reg_addr[4:0], reg_wdata[15:0], reg_write, reg_rdata[15:0]
     - in, out
     - ck_div8
     - register port, read data two ck_div8 cycles after the address

Registers
---------

All registers are 16 bits wide on the register port in the ck_div8 domain.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Fields
     - Reset
   * - 0x00
     - CONTROL
     - W, R
     - [0] restart training (strobe), [1] kp_enable, [2] prbs31, [3] error clear (strobe),
       [4] scan start (strobe), [5] scan stop (strobe)
     - kp_enable 1
   * - 0x01
     - START_BAND
     - R/W
     - [3:0] band at which training starts
     - 7
   * - 0x02
     - START_FINE
     - R/W
     - [5:0] fine code at which training starts
     - 32
   * - 0x03, 0x04
     - BAND_MIN, BAND_MAX
     - R/W
     - [3:0] limits of the band search
     - 0, 13
   * - 0x05
     - TERM_TRIM
     - R/W
     - [2:0] termination trim, set for each part (below)
     - 0
   * - 0x06
     - PEAK
     - R/W
     - [2:0] CTLE peaking code
     - 0
   * - 0x07
     - KI
     - R/W
     - [7:0] integral gain
     - 16
   * - 0x08
     - FREQ_SHIFT
     - R/W
     - [2:0] frequency-lock gain shift
     - 5
   * - 0x09
     - NET_LIMIT
     - R/W
     - [7:0] net count under which frequency lock ends
     - 12
   * - 0x0a, 0x0b
     - SCAN_SEL, SCAN_OFFSET
     - R/W
     - manual scan phase [2:0]; offset [5:0] and sign [6], used while no scan runs
     - 0
   * - 0x0c
     - PROP
     - R/W
     - [2:0] votes of one sign that fire the proportional step only on alternate votes (0 for none)
     - 6
   * - 0x0d
     - SCAN_WORDS
     - R/W
     - [15:0] words a scan point, 4 scan bits each (0 counts 65,536)
     - 64
   * - 0x0e
     - SCAN_RANGE
     - R/W
     - [6:0] first offset code (two's complement), [11:8] step, [15:12] points minus one
     - -60, 8, 15
   * - 0x10
     - STATUS
     - R
     - [0] lock, [1] fail, [4:2] training step, [7:5] failure cause, [8] PRBS checker locked
     -
   * - 0x11
     - CODES
     - R
     - [5:0] fine, [11:8] band
     -
   * - 0x12
     - ERRORS
     - R
     - PRBS errors, saturating
     -
   * - 0x13 to 0x1d
     - NET, JUMPS, EARLY, LATE, D0, D180, INTEGRATOR, UP, DOWN, D0_D180, D180_D0
     - R
     - detector and vote counts of the last window, the integrator (6.10 fixed point)
     -
   * - 0x1e
     - SCAN_STATUS
     - R
     - [0] running, [1] done, [2] ready (the point's count is held), [15:8] point being counted,
       offset index in [14:11] and phase in [10:8] (the number of points once done)
     - 0
   * - 0x1f
     - SCAN_COUNT
     - R/W
     - [7:0] mismatches of the held point, saturating at 255; a write releases the sequencer to
       the next point
     - 0

Nothing on chip measures the termination, so TERM_TRIM is set for each part from its measured
differential resistance, to the code nearest 100 ohm, as the project's benches set it. Each code
step lowers the resistance by 5 to 10 %. At the reset code 0 the termination is 129 ohm at
typical, 165 ohm at slow and 103 ohm at fast (the lane bench's trim search at each corner's
temperature), 121 ohm at typical, -40 C, 141 ohm at typical, 125 C, 142 ohm at slow, -40 C and
120 ohm at fast, 125 C (termination bench), and 120 and 142 ohm at the two passive crossings.
The reset code therefore meets the specification's 90 to 110 ohm only at fast, -40 C. These
figures are the schematic's at 1 kHz, from the clean-clone CI run of commit 95881a3.

The register port is registered on both sides. A write takes effect one word-clock cycle after
its strobe, and read data appears two word-clock cycles after the address is set. Address 0x0f
is unused.

The sequencer keeps no count map. At the end of each point it holds the scan sampler, sets
ready and waits, so software polls SCAN_STATUS for ready, reads SCAN_COUNT and the point index,
and writes SCAN_COUNT to move on. A scan start shows in SCAN_STATUS within two word-clock cycles
of its write, so software should wait that long before it polls for done.

Performance
-----------

The table holds every row of the three sign-off configurations (``naklock`` for the lane, the
model and the blocks, ``dco`` for the drawn DCO, ``crossings`` for the passive crossings) with
its figure at each corner and temperature end where it ran, from the clean-clone CI run of commit
95881a3, which simulated the shipped (redrawn) DCO's extraction. A row for which that run gave no
figure says so. Rows that are missed or not measured are on the open list in
``signoff/pending`` with their reasons, and the main ones are summed up under Known limits. Rates
from the model are estimates: they assume PRBS31 at +300 and -300 ppm, 0.2 UIpp of sinusoidal
jitter at 2 MHz and 0.02 UI rms of random jitter on the data edges, the sampler offsets of one
fixed-seed mismatch run, and no noise of the samplers, the DCO or the supply. A transistor run of
127 bits shows the eye and the bit path, not an error rate.

.. include:: datasheet_rows.rst

Power
-----

The slice draws 17.5 mW at typical over the compared bits, 14.0 pJ/bit at 1.25 Gb/s (lane bench,
extracted DCO, clean-clone CI run of commit 95881a3). Each block has its own supply pin on
``rx_lane``, so the lane bench takes the blocks' currents apart:

.. list-table::
   :header-rows: 1

   * - Block
     - typical
     - slow
     - fast
   * - DCO
     - 4.71 mW
     - 3.77 mW
     - 5.86 mW
   * - Clock buffers
     - 3.02 mW
     - 2.80 mW
     - 3.27 mW
   * - Samplers (data, edge and scan)
     - 0.92 mW
     - 0.84 mW
     - 1.01 mW
   * - DET flops and state encoder
     - 0.94 mW
     - 0.82 mW
     - 1.11 mW
   * - Demux and clocking (divider, demuxes, phase muxes)
     - 0.94 mW
     - 0.89 mW
     - 1.02 mW
   * - Front end (termination, bias, CTLE, limiting amplifier)
     - 6.99 mW
     - 6.62 mW
     - 7.79 mW
   * - Slice
     - 17.52 mW
     - 15.75 mW
     - 20.05 mW
   * - Energy per bit
     - 14.01 pJ/bit
     - 12.60 pJ/bit
     - 16.04 pJ/bit

The logic draws 28.9 mW at tt_025C_1v80 with ck_div4 at 156.25 MHz and ck_div8 at 78.125 MHz, the
lane's own rate, and 57.7 mW at the periods that the flow times it for (3.2 and 6.4 ns). The
figure is OpenROAD's report on the routed logic with its parasitics, the data inputs toggling in
half the ck_div4 cycles and the register port held (flow bench, same CI run). Internal power
is 71 % of it, switching 29 % and leakage under 0.1 uW.

Plots
-----

.. figure:: channel_loss.png

   Channel loss, the project's RLGC model of 60 cm of stripline with two packages.

.. figure:: eye_typical.png

   Slicer-input eye at typical over the compared bits (written by the lane bench, extracted DCO).

.. figure:: eye_slow.png

   The same at slow.

.. figure:: eye_fast.png

   The same at fast.

.. figure:: eye_scan_2d.png

   Two-dimensional eye scan on the model at typical (``make figures``): scan-to-data mismatches
   against the scan sampler's phase and offset code, with the scan DAC measured at every code by
   the scan_offset deck, the sampler offsets of the fixed-seed mismatch run and the DCO curve of
   the extracted DCO. The transistor lane's scan runs in CI along phase at offset code 0
   (row scan_width_error), and ``make scan-2d`` repeats it at a few offset codes.

.. figure:: training_trace.png

   Training of the RTL on the model at typical with the measured parameters, on the extracted
   sixteen-band DCO (``make figures``): band search, frequency lock and phase lock.

.. figure:: bathtub.png

   Bathtub of the model at typical with the same measured parameters, 0.02 UI rms random and
   0.2 UIpp sinusoidal jitter (``make figures``).

.. figure:: dco_layout.png

   The DCO as drawn by its Magic script.

Known limits
------------

The open list in ``signoff/pending`` holds every row that is missed or not yet measured, with
its figure and reason. The ones that bear on a user are these.

- The DCO's proportional step falls to 0.085 to 0.095 % of f at ss, 125 C, under the plan's
  0.10 %, because it follows the fine unit, whose share of f falls with temperature (dco bench,
  extracted DCO).
- The DET flop settles in 435 ps at ss, -40 C and 427 ps at ss, 125 C, 1.71 V, against 400 ps
  (det_flop bench behind the limiting amplifier, schematic). Its regeneration time constant was
  fitted only at ff, 125 C (30.9 ps against 44 ps), and at ss, 125 C with low passives the bench
  found no balance point. The four-state detector's direction was right in every transistor
  run, but this margin is open.
- The logic places as about 6,900 cells against the plan's 5,000. The flow took 9 to 12
  minutes on four threads in the recorded runs. The proportional path reaches the DCO two
  ck_div4 cycles after the demux word, one more than the first logic, because the majority vote
  does not close in one cycle at ss_100C_1v60.
- The eye-scan sequencer's compared-bit table includes the phase mux's delay of about 0.36 UI
  at typical, and holds while that delay lies between 0.25 and 0.5 UI. The scan is checked on
  transistors at typical only.
- The scan DAC's steps are even within 0.13 LSB at every corner and temperature end, and code 63
  gives +-183 mV at typical (scan_offset bench, schematic). The range follows temperature, from
  +-153 mV at -40 C to +-263 mV at 125 C at typical and +-355 mV at ff, 125 C, against +-180 mV.
- The CTLE's three peaking bits span only about 3 dB of the plan's 10 to 16 dB.
- The DCO is the only drawn block. The clock buffers, the bias and every other block are
  schematics with estimated wire loads.
