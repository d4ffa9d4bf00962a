Design failures
===============

Each entry is a failure met while the lane, its blocks, the logic and the model were built, with its
cause and the fix. Figures are from schematic simulations at the corner named, made with the block's
own bench in ``benches/`` (run by ``signoff sim``) or, in the lane section, with the lane bench.

Channel
-------

- **Negative ladder elements.** With a quarter of the line's delay in the lumped ladder, the
  ladder's own L and C came out negative once the skin cells' internal inductance and the
  dielectric branches' capacitance were taken out. The fit bracket for the skin coefficient was
  narrowed from 0.03 to 0.014 ohm/m/sqrt(Hz).
- **Too few sections.** A ladder of 10 to 16 sections lost 11 to 20 dB too much at 3 GHz, because
  each section's cutoff sat close to the band. The ladder now has 24 sections of 42 ps, and keeps
  0.7 dB of excess loss at 1.25 GHz.
- **Dielectric ripple.** Four R-C branches left a ripple of 10.7 % in the loss tangent. Five
  branches, one every 0.87 decade from 10 MHz to 30 GHz, bring it to 3.5 %.
- **FFT baseline.** S21 is zero at DC behind the 100 nF board capacitors, which put a baseline
  offset of about 4 % of the peak into the inverse FFT of the pulse. The DC bin now takes the
  DC-coupled limit, which holds because the capacitors droop with a 10 us time constant.

Front end
---------

- **Bias diodes in triode.** A consumer diode in pfet_01v8 (w = 4, l = 1) pulled its ibn net to
  about 0.2 V, because the device's threshold is near 1 V, so the bias output ran in triode while
  the bench still read 50 uA. Every consumer diode is now pfet_01v8_lvt (w = 20, l = 1), and the
  bias bench prints the ibn voltage.
- **CTLE degeneration capacitor.** A 0.6 pF capacitor still degenerated the pair at 625 MHz,
  leaving 3.5 dB of high-frequency gain. 1.5 pF with 0.9 to 2.2 kohm over the codes gives 10.6 to
  16.1 dB of peaking at typical.
- **Termination spread.** 12 um legs with 35 head contacts gave 132 and 75 ohm at slow and fast, and
  30 um legs with 88 contacts 128 and 79 ohm. The poly body and its contact heads spread that far
  (the head resistance alone rises 47 % from typical to high resistors), and no kit resistor offsets
  it. The legs are now 65 ohm, and three switched differential legs of weight 1, 2 and 4 bring the
  resistance down to 100 ohm from a register. The termination bench measures every code and keeps
  the one nearest 100 ohm, as a production trim would.
- **Narrow trim range.** With 20 um trim legs the top code gave 103.8 ohm at slow, the edge of the
  range. 17 um legs widen the step so slow lands on 99.9 ohm with the top code, and fast on
  103.3 ohm with code 0.
- **CTLE tail headroom.** The regular-threshold input pair left the tail 53 mV above Vdsat at slow,
  because the input common mode is only 0.65 vdd. An lvt pair lifts the tail sources about 0.1 V
  and a tail 1.5 times wider lowers its Vdsat, for 177 mV at slow and at least 120 mV at every
  corner, temperature end and passive crossing.
- **CTLE peaking spread.** With the real samplers and limiting amplifier as load, the codes spanned
  10.1 to 16.4 dB at typical, so the top code passed 16 dB at typical and at slow at -40 C, and
  code 0 gave 9.8 dB at fast and 7.1 dB at ss with low passives. The lvt pair removed most of the
  temperature drift. A smaller degeneration resistor (1.65 kohm) and weaker branches narrow the code
  range to about 3 dB, so every code stays within 10 to 16 dB at every corner and crossing.
- **Limiting amplifier gain at fast.** At ff and -40 C the 0.15 um input devices had an output
  resistance about equal to their 2.3 kohm loads, which halved each stage's gain (29.2 dB). Stage
  one now uses 0.25 um and stage two 0.2 um devices, and stage one runs at 700 uA with 1.55 kohm
  loads so the bandwidth at slow holds (966 MHz).
- **Limiting amplifier tails.** At slow the third tail sat in triode (-3 mV) and the second had
  109 mV, and at ss with low passives the constant-gm current rises 47 % while the loads fall, which
  left 58 and 38 mV. Stages two and three use lvt pairs, and the tails and their reference run at
  2.2 uA/um with l = 0.3 um, for at least 120 mV at every corner and crossing.
- **Limiting amplifier duty cycle.** With four real DET flops as load, the 4/2 um output inverter
  rose in 178 ps and fell in 102 ps at ss and -40 C, a duty-cycle error of 64 ps. The single
  converter's own rise and fall also drifted apart with the bias current, to 46 ps at ff and 125 C.
  A second converter of opposite sense with a weak cross-coupled pair at the first inverters, and a
  12/4 um output stage, give at most 24 ps.
- **Bias bench start-up measure.** The bench timed start-up to 40 uA, which the constant-gm current
  never reaches at ss and -40 C (about 35 uA), so the measure failed. It now times 90 % of the
  current's final value.

Samplers
--------

- **Slow NAND latch.** The first sampler resolved 20 mV in 391 ps at slow and 125 C. About 250 ps
  of that was the NAND SR latch, whose output cannot rise until the StrongARM node falls below
  the series NMOS trip point. Upsizing reached only 305 ps, so the NAND latch was replaced by a
  push-pull SR latch with keepers, which resolves in 221 to 225 ps.
- **State-dependent latch load.** With the latch's gated NMOS at the top of the stack, its load on
  the StrongARM outputs depended on the held state, and a 20 mV input after an opposite decision
  resolved the wrong way. Moving that NMOS to the bottom of the stack and buffering through the
  set and reset inverters made the load independent of state. Hysteresis is now about 5 mV.
- **Scan DAC offset at code 0.** A DAC that merged all bits into one node hung its junctions on
  one integrating node and gave +120 mV at code 0. Separate switches on each side give -1.6 mV.
- **Current-only scan DAC.** The current DAC alone reached only +-79 mV, because the StrongARM
  tail draws milliamps. The switches are now scaled with each bit, so their junction capacitance
  adds to the offset in the same direction. The first check gave +-183 mV at code 63 at typical,
  but the full sweep of all 128 settings later read +235.3 and -224.5 mV there, +253.2 and
  -237.7 mV at fast and +218.6 and -209.0 mV at slow, with DNL up to +5.7 LSB. That DAC was
  replaced by unit cells (see Scan DAC from unit cells).
- **Scan DAC measured at DC.** To cut the scan_offset sweep (352 to 392 CPU s a corner alone), a deck
  took the DAC's differential current at DC for all 128 settings and converted it to millivolts
  with seven bisected codes. It missed the bisected offsets by 9.6 to 17.3 mV at the three
  corners, because the binary-sized switches set each bit's offset through the charge present
  when integration starts, which the DC point does not see (bit 5 against bit 0 is 31.8 at DC and
  about 26 in decisions). The bench kept a bisected decision at every code until the unit-cell DAC,
  whose gate swing tracks the offset within 0.41 LSB.
- **Offset bench time step.** ``tran 5p`` capped the time step at 5 ps and two flop loads tripled
  the device count, so a run took 167 s. A 100 ps print step, capacitor loads and a +-40 mV ramp
  brought it to about 10 s.

Sampler and block runs
----------------------

- **Offset and hysteresis grow at the higher common mode.** With the sampler benches moved from
  a fixed 1.2 V to the CTLE's output common mode, the sigma of the 30 locked samples at typical
  (1.31 to 1.38 V) rose from 6.2 to 6.85 mV. At fast (1.48 to 1.55 V, -40 C) the same bench gave
  7.56 mV over 30 samples, and its hysteresis reached 13 to 21 mV, where the first two draws
  gave 9.3 and 10.3 mV at 1.2 V. A likely cause, not checked by a run, is the input pair's larger
  overdrive: integration ends sooner, so the latch's own mismatch is divided by less gain. Both
  stay under the 10 mV row, which is judged at typical, and the sampler is not changed.
- **Block offset run over budget.** Five samplers on the offset bench's full ramp (+-40 mV at
  0.5 mV a clock cycle, up and down) cost 96 CPU s a corner. A coarse bisection from fresh
  operating points now places a ramp of +-20 mV about each sampler's threshold, at the same
  slope, which gave the same offsets within 0.5 mV on one draw at typical. A ramp of +-8 mV
  failed at fast, where the hysteresis reaches 16 mV and the threshold on one ramp fell outside
  it.
- **Shorter windows about the block runs' thresholds.** A locating ramp at 4 mV a cycle followed
  by 8 mV windows of the 0.5 mV-a-cycle ramp cut the offsets run by 44 to 46 %, but moved
  offsets by up to 0.76 mV at typical and 0.50 mV at fast against the full +-20 mV ramps. Windows
  that started later, had a 10 mV lead-in or sat 3 mV past the locating thresholds all missed by
  0.5 to 0.76 mV. The full ramp repeats to 1e-4 mV with a smaller step, so the threshold depends
  on the input over the previous tens of ns, and the block runs keep their full ramps.
- **Mismatch draw depends on ngspice's start-up file.** The same header and seed gave other
  offsets when the block runs were made outside signoff, whose start-up file sets
  ngbehavior=hsa. Draws repeat only under the same start-up settings, so figures are taken from
  signoff runs.
- **Common-mode replica costs CPU.** The termination, bias and CTLE that set the common mode by
  their operating point stay in the transient. One run of the sampler bench at slow took 9 CPU s
  before, 19 s with the sampling-instant search and no replica, and 29 s with both (11 halvings).
  With 9 halvings the bench takes about 23 CPU s a run against the plan's 20 s, and the offset
  bench about 27 s a sample against 12 s.
- **Fault caught by a crash.** The first sampling-instant search in the sampler bench raised an
  ngspice error when the decision never flipped, which voided the run under the crossed-latch
  fault instead of failing sampler_resolve on its figure. The search now prints no instant when
  it finds no flip, and the fault fails the row at 1,600 ps.
- **Pulse step.** The pulse deck at ngspice's 7 ps step cap (set for the DCO decks) cost 135 CPU s.
  A 20 ps cap moved the pulse by at most 0.34 mV (0.14 % of the peak) and the limiting
  amplifier's delay by 2 ps at typical, where a 40 ps cap moved them by 1.5 mV and 9 ps.

DCO and clock buffer
--------------------

- **Bias mirrors in regular PMOS.** Mirrors of pfet_01v8 (w = 8, l = 1) needed 1.45 V of
  gate-source voltage at 50 uA, so the header bias node collapsed to 0.15 V, the ring was not
  starved, and the spread over corners was -30 % to +43 %. Low-threshold PMOS unit mirrors and a
  wide header diode with low overdrive fixed it.
- **Small MIM band capacitors.** 1 x 1 um MIM units spread -27 % to +34 % on band 0, mostly through
  the kit's width bias at that size. Switched NMOS channel capacitors (source and drain on the ring
  node, gate held at vdd through a PMOS switch) bring it to about +-15 %. A first version with the
  gate on the ring node kept too much depletion capacitance when switched off.
- **Narrow band switches.** 0.42 um switches at every weight left the 4-unit capacitor behind about
  12 kohm, so bands 3 to 7 spanned only 7 %. Switch widths now scale with the capacitor weight.
- **Weak inverter core.** A 2/1 um inverter core was not current limited and gave about +-25 %
  spread for a fixed control current. An 8/4 um core brings it to -8 % and +14 %.
- **Weak stop devices.** Stop devices of 1 and 2 um lost to the starved stage, and at slow the ring
  woke up in the latched state where ph_k equals ph_(k+4) and never oscillated. Stop devices of 3
  and 6 um fixed it, and every ring node carries the same pair, switched off, so the eight phases
  see equal load.
- **Fine range over corners.** A fine DAC unit of w = 0.42, l = 11 against a w = 15, l = 1 base
  gave a fine range of 5.6 % at slow and 12.7 % at fast. Building every current-setting device from
  w = 1, l = 1 units fixed the ratio. The range still runs from about 10 % to 15 % over the corners,
  because frequency grows more slowly than current at slow.
- **Floating band gates.** A band bit at 1 first left the channel capacitors' gates floating. The
  ring pumped charge onto them, and the frequency drifted by 0.3 % over 200 ns at a fixed code,
  which the lane's 20 ns pre-run could not see (the run then sat 1,750 ppm fast, 0.22 UI over the
  compared bits). One static inverter a band bit now drives a shared gate line to vdd or vss, and
  the frequency holds within 0.04 % from 10 to 200 ns.
- **Fine LSB against slow overlap.** Shrinking the fine unit current by 0.875 brought the fast
  LSB to 0.197 %, but the slow overlap fell to 0.51 %. The LSB spreads by a factor of 1.42 over the
  corners while the band step does not, so no fixed ratio meets both. The change was reverted and
  the fast LSB (0.224 %) stays open.
- **Band step too large at slow.** A 2.6 um unit band capacitor made the top band steps 10 to 11 %,
  larger than the slow fine range, for an overlap of -1.05 % at slow. A 1.85 um unit gives +1.97 %.
- **Time-step cap too loose for the DCO.** With trtol 7, a 50 ps maximum step and no bypass the
  dco deck ran 3,250 ppm slow at band 7 fine 63 and 1,150 ppm slow at band 0 fine 0 against
  trtol 1 with a 5 ps step, and its cycle jitter reached 1.6 ps. The error follows the step cap,
  not trtol (trtol 1 with a 50 ps cap was still 290 ppm slow at band 7 fine 63). A 7 ps cap brings
  the three codes to -32, -109 and -14 ppm with under 0.2 ps of jitter (``make accuracy``, bench
  settings, typical). It costs 2.5 to 3 times the CPU on the DCO deck and about 8 CPU s per
  simulated ns on the lane deck.
- **Settle too short in the dco bench.** The DCO's bias lines settle with a time constant of about
  2 ns after enable, from a start about 0.3 % fast, and the old bench took its period from 2.5 ns,
  so every code read fast. Codes for the model and the lane now settle for 14 ns (under 20 ppm
  left). Band ends for the range figures come from band sweeps and read up to about 700 ppm fast.
- **Bench bias consumers in triode.** The dco bench still sank the bias cell's other outputs into
  pfet_01v8 w = 4 diodes, the device that ran in triode in the front end. It now uses each
  consumer's own diode from the lane.
- **Bench loads far from the lane's.** The bench loaded every phase with 100 fF, while the lane
  hangs about 140 fF of pins on ck0 and ck4 and about 9 fF on ck5 and ck7. The bench now carries
  the lane's 30 fF wire estimate plus each phase's measured pin load, which lands 56 ppm from a
  fixture of the real cells at band 3 fine 32. With these loads the clock buffers give 74 to 78 ps
  edges and a 38 to 41 ps phase spacing error at typical, against 60 ps and 15 ps in the plan
  (open).
- **Straight-line fine curve.** A fine curve drawn straight between the band ends was 1,456 ppm off
  at band 3 fine 16 at typical, because frequency grows more slowly than the fine current. The
  model's curve now adds the centre code and follows a power law between the three codes, 284 ppm
  off there (0.14 LSB, mostly the DAC's own step at that code).
- **Band current steps settle too slowly to sweep.** A first four-bit DCO let every band bit add
  reference current as well as remove capacitance, which held the band steps near 6 % from the
  slowest band to the fastest. A band step then moves the control current, and the stage bias
  lines (vcp, vcn: about 2.8 pF of header and footer gates and decoupling on each) settle with a
  time constant of about 3.4 ns at typical: 1.5 ns after a band 7 to band 8 step the period was
  still 2.7 % off. The band sweeps of the dco bench and of the model's curve wait two periods, so
  they would read each band a few per cent toward the one before it. The bands are capacitance
  only again, and the fine range is sized for the largest band step plus overlap.
- **Kit bins of lvt band capacitors.** Some multi-finger nfet_01v8_lvt band capacitors stop
  ngspice at the operating point with "Pclm is not positive": w = 6.08 and w = 6 with l = 0.5 in
  four fingers, and w = 4.8 with l = 1 in two, three or four fingers, while one finger of the
  same total width runs. Each band capacitor size in the DCO was loaded at tt, ss and ff before
  use.
- **Ring out of current limit at high control current.** Raising the control current from 310 to
  380 uA moved the fastest band at ss, -40 C by under 4 %, and the fine range fell from 13 % to
  7 %: the header diode's overdrive reached about 0.5 V (vcp at 0.65 V on 1.71 V), so the
  headers left saturation over much of the swing. Doubling the stage bias diodes and every stage
  header and footer stopped the ring at fine 63 (ss, -40 C and ff, -40 C: no edge within 42 ns of
  enable), with or without the latch headers doubled too, so the widths were left as they were.
  The band capacitors were made narrower and longer instead (l = 1), which takes overlap and
  junction capacitance off every ring node.
- **DCO core follower in triode at ss cold.** In the DCO's own bias core the follower XMD4 sat
  31 mV below Vdsat at ss, -40 C, 1.71 V, with its mirror XMD1 6 mV below. A wider lvt follower
  (w = 40) and wider mirror pfets (w = 60) leave 26 and 56 mV, and the resistor was lengthened
  from 68.5 to 70 um to put the output current back inside 40 to 65 uA at the locked corners.
- **prop_dn switch shut at ss cold.** The pfet that switched the prop_dn step from vcp conducted
  barely at ss, -40 C, 1.71 V (a step of 0.011 %). It is now an nfet driven from a local inverter
  of prop_dn, like the fine and prop_up switches.
- **Ring stops at high control current.** With 66 base units and the fine reference at
  three units (about 620 uA at fine 63 at ff, -40 C, 1.89 V) the ring did not start after enable
  at fine 63 in any band (ck0 flat over a 115 ns sweep), while about 580 uA ran, so the first
  drawing stayed at about 580 uA there. The cause was not isolated. The redrawn DCO (see DCO band
  legs and second drawing) was not swept for the current at which it stops. It runs at band 15
  fine 63 at ff, -40 C (1,374.9 MHz, dco bench at fast) and starts there from enable and from
  both latched states (startup bench, 0 of 36 starts failed at each locked corner).
- **Latched ring.** The eight main inverters form one loop of eight inversions, which can rest with
  ph_k = ph_(k+4). The starved cross-coupled pairs run at 0.29 of the stage current and cannot
  pull a node off its rail against the header. Started from that state with enable high, the ring
  stayed there at every corner run, and with sixteen bands the start from enable at fast band 3
  fine 0 fell into it as well (startup bench: 4 of 36 starts failed at typical and slow, 5 at
  fast). Two NAND4 gates now detect all even or all odd phases high, which happens only in that
  state, and assert the stop devices of ph0 and ph4 until the ring leaves it.
- **Agreement stacks slowed the ring.** A first mend put series nfet and pfet stacks on every ring
  node, gated by ph_k and ph_(k+4). They broke the latched state but conducted at every crossing,
  and band 3 fine 32 at typical fell from 644 to 473 MHz. Gated by ph_(k+2) and ph_(k+6) instead,
  with half the width, they still cost 12 %. Static gates that never switch in oscillation
  replaced them.
- **Wire on the ring nodes.** Each femtofarad on a ring node costs about 1.6 % of f, so a 2 fF wire
  estimate to a central detector took band 3 fine 32 from -1.4 % to -4.6 %. The detector's
  transistors are placed beside the stage that drives them, so only static nets and one stack node
  run between stages (0.5 fF a ring node, -2.3 %).
- **Start window too short for the lowest band.** The start-up bench first allowed 6 nominal
  periods for two full-swing cycles. With sixteen bands, band 0 runs near 280 MHz at slow, and a
  good start from the latched state took 8.9 ns of the 9.6 ns. The window is now 8 periods.
- **Limit cycle of the larger fine step.** With the fine LSB at 0.26 to 0.34 % and a proportional
  step of one fine unit, the model's peak phase error in lock rose to 0.041 to 0.055 UI against
  0.045 UI (model bench, typical, slow and fast). The proportional cells now take about half a
  fine unit (l = 2), which gave 0.035 UI at typical and 0.041 UI at fast.
- **Repeated print times.** At a band switch in the curve's sweep ngspice took steps shorter than
  the 0.01 ps that seven printed digits resolve, so wrdata wrote equal times and the reader
  stopped the model bench at slow. The reader keeps the last row of such a run and still fails on
  time that runs backwards.
- **Reference of the DCO-alone bench.** The bias bench loads ibn_dco with a wide PMOS diode and
  reads 51.5, 41.0 and 64.5 uA at typical, slow and fast, while the bias block delivers 50.2, 40.0
  and 62.85 uA into the extracted DCO's own input (operating points of the two together). A fixed
  50 uA reference in the DCO-alone bench would have been 0.4 % low at typical, 25 % high at slow
  and 20 % low at fast. The bench's reference now follows the bias block from a table at each
  corner, and the bench stops when the current it measures in the DCO's pin is more than 1 % off.

DCO layout
----------

- **Generator width is per finger.** The kit's Magic transistor generator takes ``w`` as the width
  of one finger, so the first layout drew every multi-finger device nf times too wide (the header
  had seven 49 um fingers). DRC showed it as m1 spacing errors, because the gate straps were placed
  for the intended finger. The script now passes w/nf to the generator.
- **Placeholders lost in a Tcl list.** The half-stage table wrote the phase placeholders as
  ``{out}``, ``{in}`` and ``{cross}``. Inside a braced Tcl list the braces are quoting, so the
  nets came out as the literal names out, in and cross, and LVS reported ibn shorted to the rails.
  The placeholders are now ``@out``, ``@in`` and ``@cross``.
- **Proc named like a Magic command.** A helper called ``snap`` replaced Magic's own command, which
  the kit's generators call to save and restore the grid. Every device call failed with a wrong
  argument count. The helper is now ``on_grid``.
- **Via pads too close on short gates.** On an nf = 1 device with l = 0.15 the source and drain
  columns are 0.44 um apart, and the usual via1 pad (0.36 um wide in m1) left 0.08 um of m1
  spacing. Those two vias now take their extra m1 enclosure along the column.
- **Unused gate contacts under the m1 area rule.** The generator puts a gate contact above and
  below every finger. The bottom ones carried a lone 0.067 um² m1 pad, under the 0.083 um² rule.
  They are now joined by an m1 bar, which also ties every finger's gate from both ends.
- **Same-net stubs too close.** Two m3 stubs of one net (sn_ph*, from the inverter above and the
  footer below) met their track 0.66 um apart. DRC checks spacing regardless of the net, so stubs
  of one net must now share a lane exactly or sit a full lane (0.8 um) apart.
- **Lane test on floating point.** Two lanes exactly 0.8 um apart compared as closer than 0.8 um,
  which pushed the ph0 stop device sideways. The test now allows 10 nm.
- **Magic exits 0 on a script error.** A failed build left the previous GDS in place and signoff
  checked that instead. The script deletes the old GDS first, and the make target fails when no
  new one is written.
- **Phase wiring far above the estimate.** The first extraction gave 109 fF of wiring on each
  phase against the schematic's 5 fF. Most of it was coupling between neighbouring phase tracks
  over a 370 um bus and fifteen stubs a phase, each crossing the whole bus. Narrower phase tracks
  (0.34 um), tracks that stop at the last pin, one pin for each band capacitor's joined source
  and drain, m2 collectors that gather a phase within a row so only six stubs a phase reach the
  bus, a 3 um track pitch, and shared wells for neighbouring pfets (a 24 um column instead of 44
  um) brought it to 60.1 fF, with 0.16 fF between the phases.
- **Extracted ring latched at the fastest code.** On the re-budgeted netlist at typical, band 15
  fine 0, the extracted layout settled into ph_k = ph_(k+4) after enable, where the schematic ran
  at 1,002 MHz. With the latch detect gates drawn, the extracted ring ran at band 15 fine 63 at
  slow (one run); the startup bench has not been run on the extracted netlist.

- **Phase wiring set by local routing, not the bus.** Cutting the m4 phase bus from 214 um to
  153 um (a better column order) only took the extracted phase wiring from 65 to 59 fF. About
  two thirds of it sat in the stubs, collectors and band crossings of each half-stage and in
  the li and m1 of the generator cells. Replacing the bus and anchors by three spines a
  half-stage and short matched links, and shortening the stubs, brought it to 50.9 fF, and
  54.1 fF once the latch detect pair was added to every node. The 20 fF estimate of the
  schematic needs a compact redrawn half-stage and is not met.
- **Closer phase tracks raised the wiring.** Halving the phase track pitch to 1.5 um shortened
  every band crossing, but the added coupling between long parallel m4 tracks outweighed it
  (57.2 to 58.3 fF). The pitch stays at 3 um.
- **Links over the device rows.** Moving the phase links into m4 over the device rows, to keep
  the spines short, forced the spines far sideways to find free m3 lanes. Links grew and the
  phases spread by 14 %, so the links stay in their own band.
- **Fault broke the build instead of LVS.** The spine code read both collectors of a role
  without checking them. The planted fault moves the cross-coupled pfet's gate to another role,
  which left one collector empty, and Magic stopped on a Tcl error instead of writing a layout
  that fails LVS. The spine now takes the collectors that exist.
- **Extracted ring too slow.** With 54 fF of wire on every phase the extracted DCO ran at
  about 0.62 of the schematic's frequency: band 15 fine 63 at slow (ss, 1.71 V, 125 C) gave
  488 MHz on the extracted netlist against 791 MHz on the schematic with its 20 fF estimate, so
  the drawn DCO missed 690 MHz. A schematic with 65 fF on each phase ran within 1 % of the
  extraction at slow and 3 % at fast (one code each), so sizes were tried on that proxy and
  checked on the extraction (uncommitted experiment decks, one run a code, lumped clock loads
  and a fixed 50 uA reference).
  1.5 times the control current with headers and footers to match bought only 15 % at slow
  (513 to 586 MHz): at ss the stage is no longer limited by its header alone, so the core must
  grow too. On the proxy a core 3 times the first cut ran no faster than one 2.5 times. The ring
  is now 2.5 times the first cut in its core, cross-coupled pair and stop devices, and 2.25
  times in its headers, footers, bias diodes and current (a reference diode of 4 units instead
  of 9). Drawn at these sizes a phase carries about 65 fF.
- **Range set by the fast corner's cold end.** With the band bank 1.25 times the first cut the
  dco bench on the extraction gave 349.6 to 743.8 MHz at slow but 586 MHz at band 0 fine 0 at
  fast (ff, 1.89 V, -40 C), over 560 MHz. The drawn ring at a fixed current hardly moves with
  temperature (band 15 fine 63 at ss: 779 MHz at 125 C, 777 MHz at -40 C, one run each with a
  fixed 50 uA reference), so the DCO core's current, which falls with temperature to match the
  first-cut ring, now makes the cold end of fast the fastest. A larger bank (1.6 times, which
  also cost about 6 % at the top of slow) widened the span, and 11 % more current put the range
  back between the corners: the dco bench gave 539.6 to 1368 MHz at fast and 317.8 to 717.2 MHz
  at slow on that netlist, and 536.8 to 1354.9 MHz and 316.8 to 711.5 MHz on the final one (the
  clean-clone CI run of the re-sized DCO).
- **More DCO current from the bias block broke its own row.** The 11 % first came from a 12 %
  shorter resistor in the DCO's core in the bias block, which took the largest bias output at
  fast to 72.8 uA against 65 uA (row bias_current_high). The resistor is back, and the DCO's own
  reference diode is narrower instead (four units of w = 0.88 against the mirrors' w = 1).
- **Stop device lost to a larger footer.** With the footers 1.5 times the first cut, the ring
  started latched at ss, -40 C, band 15 fine 63 (all odd phases high) and stayed there: the w = 6
  stop pfet pulled ph4 only to 0.37 V against its footer. The stop devices (and their equal-load
  copies on every phase) now scale with the headers and footers they must overpower.
- **Peak phase error in lock at fast (open).** On the extracted DCO's curve the model's peak
  phase error in lock reached 0.0469 UI at fast against 0.045 UI (0.0413 at typical, 0.0317 at
  slow; clean-clone CI run of the re-sized DCO). The proportional cells of about half a fine unit
  stepped the DCO by 0.21 % of f at fast, against 0.19 % at typical and 0.17 % at slow, so a
  smaller step looked like the cure. With the cells at l = 2.5 instead of 2 a single model run at
  fast gave 0.0377 UI, but that run used a first finger merge that ran the DCO 700 ppm fast, and
  the clean-clone CI runs of the merged extraction gave 0.0504 UI at fast (0.0414 at typical, 0.0275
  at slow, 0 errors at +300 and -300 ppm) and, with the curve's sweeps side by side, 0.0558 UI
  (0.0345 and 0.0285). The peak does not follow the proportional step: the
  integral path's sigma-delta dithers the fine code by one LSB, 0.26 to 0.35 % of f, which is
  twice the proportional step, and a single peak over a window moves with the landing code. A
  finer fine LSB is the next attempt; the row stays on the pending list.
- **CI past its time limit on the extracted DCO.** The clean-clone CI run of the sign-off commit
  of the re-sized DCO did not finish within CI's 7,200 s: the spec check of
  ``signoff/naklock.toml`` alone took 5,024 s, and the planted CTLE fault then runs the model
  bench again at every corner. Magic extracts each finger of a multi-finger device as a device
  of its own, so the drawn DCO simulated as 417 transistors against the schematic's 173, and
  every deck that holds it (the dco, startup, model and lane benches) paid for that: one code
  at fast cost 220 CPU s on signoff's extraction. ``make pex`` now extracts the layout with the
  same Magic settings and ``naklock.pex`` merges parallel fingers into devices of m fingers
  that keep each junction's area and its perimeter beyond the gate edge, which is what the
  kit's models use. The same code ran in 99 CPU s, 81 and 201 ppm below signoff's extraction at
  band 3 fine 0 and band 12 fine 40 at fast (one run each). A first merge that averaged the
  perimeters ran 640 to 880 ppm fast, because the models drop the gate edge from each finger.
  Every configuration now simulates the merged netlist (``extracted``), which signoff matches
  against the schematic.
- **Short time-outs under a loaded machine.** With the DCO curve's three sweeps running side by
  side in every model and lane bench, a clean-clone CI run held about 25 processes on eight
  cores, and the limiting amplifier's deck at ff with high passives (``signoff/crossings.toml``),
  a run of about a minute alone, passed its three-minute time-out and gave no figures. The
  termination and limiting-amplifier benches now have 20 minutes and the scan DAC sweep 60.
- **Stop held too long: one latched state into the other.** On the extraction at ff the startup
  bench failed all four starts from a latched state (4 of 36). Pulling ph0 low launches one edge,
  and a single edge round an eight-inverter loop only turns one latched state into the other. The
  stop let go only after the minimum detect gates had charged their extracted wire, about 1 ns
  and more than one lap of the ring, so the edge went all the way round. Detect pull-ups of
  w = 2, pull-downs of w = 1 and stop gates of 1 to 5 um now let go within a few stage delays, and
  the second edge that starts at ph0 keeps the ring running (0 of 36 at fast, at -40 and 125 C, and
  at slow, at both ends, in recorded startup runs).

Detector flops, encoder and phase mux
-------------------------------------

- **Kit latches in the DET flop.** A det_flop from kit latches and a kit mux2 had a clock-to-q of
  186 to 294 ps at typical, because the mux select path runs through small high-threshold PMOS. A
  two-latch transistor design with a clocked-inverter mux gives 162 ps at typical and 208 ps at
  slow.
- **Late local clock.** In the first transistor sizing the two cases that wait for the local ckb
  were about 60 ps slower than the rest. A 1.5/3 um ckb inverter and 3/1.5 um mux stacks fixed it.
- **Slow phase mux trees.** A binary tree of tristate inverters gave 400 ps of delay and 83 ps
  edges, and a pass-gate tree behind input inverters 322 ps and 92 ps. The flat one-hot tristate
  mux with two-finger enables and a tapered output stage gives 273 ps and 43 ps at typical.
- **Equal gates in the transmission-gate mux.** A three-level transmission-gate tree with equal
  1/1.5 um gates and a weak buffer gave 356 ps at typical. Gates that narrow towards the output and
  a low-threshold first buffer stage give 289 ps at typical and 375 ps at slow with 38 devices.
- **Weak bench driver.** The first det_flop bench drove d from an inv_2, whose weak high-threshold
  pull-up made rising and falling d edges arrive 60 ps apart. An inv_8 driver fixed the bench.
- **DET flop bench missed the balance point.** The first det_flop bench stepped the tap edge
  through +-5 ps of the data edge at the pins and took that as the metastable case. The flop's
  balance point lies 100 to 180 ps away (the tap must lead the data edge by that much), so the
  bench never saw a metastable decision, and its worst figure (154 ps at typical) sat below the
  flop's own clock-to-q (162 ps). The bench now bisects the tap edge to the balance point for each
  pair of data and tap directions and times q 1 ps either side of it.
- **Slow DET flop regeneration.** At 1 ps from the balance point the flop settled in 476 ps at
  slow (ss, 1.71 V, 125 C) against 400 ps, with its input inverter already widened to 1.2/2.4 um.
  Its latch loops ran through clocked keepers of 0.42 um and through the latch inverters, which
  also drove the 4.5 um mux stacks. Larger keepers alone made it slower at typical, because they
  loaded the same nodes. The mux stacks now hang on their own inverters and the keepers are
  1/2 um, which gives 309 ps at slow on the same measure (326 ps interpolated, 255 ps at
  typical). At ss, -40 C, 1.71 V it still took 470 ps, which led to the low-threshold latch loops
  below.
- **Unequal balance points (open).** The four pairs of data and tap directions balance 54 to 95 ps
  apart over the corners. A rising input reaches the closing latch through its PMOS pass device,
  which ck turns off, and a falling one through the NMOS device, which waits for ckb, so the two
  directions close one inverter delay apart. The quadrant boundaries therefore move with the edge
  directions by up to 0.12 UI. The flop was not changed for this. With the wider low-threshold
  latch loops, which the same pass gates write more slowly, the spread is 184 ps at ss, -40 C and
  73 ps at ff, 125 C on the det_flop bench.
- **Encoder bench without timing.** The first state_encoder bench moved its inputs midway between
  the retiming edges, so it checked the logic but no setup or hold time. Probe encoders now move
  one input edge against ck_i by bisection, which gives a setup time of 146 ps and a hold time of
  -34 ps at typical.
- **Dynamic retimers do not resolve.** The encoder's inputs move at any time against ck_I
  (a DET flop changes state when the phasor crosses its boundary). A dynamic TSPC retimer that
  captures near the edge of its window has no feedback to finish the decision, so 1 ps from the
  window's edge its output still sat 403 mV from a rail 0.7 ns later at typical and 634 mV at
  slow. A static master-slave retimer with clocked keepers was also tried on its own, outside the
  lane, and its figures were not kept in any file. The retimers are now StrongARM latches with SR
  latches behind them (see State encoder retimers).
- **Bench cost.** The det_flop and phase_mux benches ran at a 1 ps maximum step and took 115 s and
  71 s. A 10 ps step moves the mux delays by less than 0.2 ps and cuts that bench to 17 s. In the
  bisections ngspice's alterparam and reset cost about 2.3 s a step, so the decks move their PWL
  sources with alter, which needs no reset.
- **Lost vectors in bench loops.** Vectors made with let after a transient belong to that
  transient's plot and vanish from view after the next one, so a bisection loop lost its brackets
  and a later echo lost its figure. Every vector that a loop keeps is now made before the first
  transient.
- **Settling on the time grid.** The first resolution figure took the last time point at which q
  was away from its final level, so it moved in steps of the simulator's time step (about 20 ps
  at slow). It is now interpolated between time points.

Divider and demux
-----------------

- **Weak ck_div4 driver.** A dfxtp_1 and clkbuf_8 driving about 230 fF through a narrow met2 route
  gave 330 to 350 ps edges and 620 ps of delay at typical, which ate the hold margin of the output
  registers. An inverted copy of the state in its own dfxtp_2 driving one clkinv_16, on a 0.3 um
  met3 route, gives 388 ps with 120 ps edges.
- **Bench sampled too early at slow.** The divider bench first checked levels 0.8 ns after each
  edge, before the far-end ck_div4 had passed 90 % of vdd at slow. The check point moved to 1.2 ns.
- **Kit flops too costly to simulate.** The nine demuxes of kit flip-flops held 1,728 MOSFETs, two
  thirds of the lane. Both blocks were rebuilt with true-single-phase-clock flops of 11 devices:
  88 a demux and 53 in the divider.
- **Weak TSPC ck_div4 driver.** The first hand-sized ck_div4 driver gave a 274 ps edge at the far
  demux pins and 116 ps of ck_div8 skew at typical. Doubling both driver stages gives 151 ps and
  42 ps.
- **TSPC hold time.** The first output bits had a 56 ps hold time and only 88 ps of hold margin at
  slow. A long-channel input device, a stronger evaluate pair and smaller shift-stage output
  inverters give 120 ps at slow.
- **ck_div8 glitch.** A wide third-stage pull-down let the dynamic node of the ck_div8 flop dip
  408 mV at the clock edge, which put a 198 mV glitch on ck_div8. A narrower pull-down and a
  stronger evaluate pair leave a 136 mV dip at slow and no glitch on the output.

Lane
----

- **Simulation cost.** The first lane deck, with kit flip-flops in the nine demuxes, held about 2,550
  kit MOSFETs. ngspice spent 166 s expanding the netlist, because every kit MOSFET instance carries
  its own bin models, and the transient cost about 5 CPU s per ns. The demuxes, the divider, the
  state encoder and the phase muxes were rebuilt with compact true-single-phase-clock flops and
  gates, the pre-run and the run share one ngspice session, and the time-step tolerance was eased
  from 7 to 20.
- **Narrow multi-finger PMOS.** pfet_01v8 with w = 6.72, nf = 16, l = 0.5 (0.42 um fingers) lands
  on a model bin with a negative mobility, and ngspice aborts. The scan DAC sources now use w = 0.42
  with m = 16 instead.
- **Data-dependent DCO period, numerical.** With data running, the DCO period moved by 0.3 % from
  one 10 ns window to the next at trtol 20 with bypass, which was blamed on the samplers kicking
  the shared bias lines, and MIM decoupling brought it to about 0.2 %. At trtol 7 with a 7 ps step
  and no bypass the same lane moves by 0.0046 % from window to window (``make accuracy``), so the
  figure was numerical.
- **Pre-run window.** The DCO settles for about 10 ns after enable, and the first pre-run took
  the period from 6 ns, so it read the DCO 0.13 % fast. The pre-run now runs to 24 ns and takes the
  period from 10 ns.
- **Fractional code from the search's slope.** The lane loads the DCO more than the code search
  does, so the target sat two to three codes from the searched one, and taking the fraction from
  the search's slope over that distance left the run 740 ppm fast at typical (0.094 UI over the
  compared bits). A second pre-run now measures the code below the target directly.
- **DCO start-up at fast.** The lane's second pre-run restarted the deck on band 1 fine 35
  at fast, and the DCO never started: the ring settled to a static point after enable was
  released. The same deck on fine 34 started. The lane then started on the searched code and
  moved to the target code 4 ns later. The static point was the latched state, which the latch
  detect and stop devices now leave (see Latched ring), and the startup bench's rows hold every
  start at every corner and temperature end, on the redrawn DCO too. The lane's pre-run is now
  the start of its main run, so no deck is restarted.
- **PWL continuation marks.** The first lane script stripped every plus sign from the driver's PWL
  text, which broke the exponents (1e+00 became 1e 00), and ngspice read non-increasing times. Only
  the leading continuation marks are now removed.
- **Model's codes off the lane.** In the first run on the logic's codes at typical, the logic
  locked on the model at band 3 fine 21.44 and the lane ran 936 ppm fast, 0.119 UI over the
  compared bits. The model's curve sat about 370 ppm below the DCO deck at the landing codes, and
  the lane's pre-run read 500 to 620 ppm above the DCO deck while its DCO was still settling. The
  curve is now anchored at the landing codes measured on the DCO deck and the logic is trained
  again, and the lane's frequency is taken over the compared bits with data running.
- **DCO frequency moves with input activity (open).** The DCO's phases drive the DET flops' data
  inputs, whose load depends on what the limiting amplifier does. With the input idle the lane's
  DCO ran at 629.8 MHz at band 3 fine 21, and with PRBS7 at about 624.9 MHz, where the DCO bench
  reads 624.6 MHz. The model's curve comes from the DCO bench, so the lane is measured with data.
- **Second training on the lane's pre-run.** Anchoring the model on the lane's own pre-run and
  training the logic again brought the lane within 95 ppm of the model's curve at typical and slow,
  but the pre-run, still settling in its first 40 ns, read the codes 500 to 2,500 ppm above the
  compared bits, and the replayed codes then ran 1,328 ppm slow at slow (0.169 UI of drift). The
  lane replays the codes of the first training again. A dithered fine code does not run at the
  mean of its two static frequencies: at typical the sequence dithering 28 % of the time between
  fine 21 and 22 ran 721 ppm above the interpolation, where fine 21 alone ran 95 ppm below the
  DCO bench (open, row lane_model_frequency).
- **PRBS rows met away from the loop's phase.** The centred run voted 5 early against 77 late at
  typical, 23 against 57 at slow and 1 against 75 at fast, so the data crossed 45 to 50 ps before
  the edge samplers decided. The channel delay came from the eye's flat top (about 20 ps early),
  and the clock was carried 58 ns on the frequency of a pre-run whose DCO was still settling
  (about 25 ps late). The pre-run is now the main run's first 35 ns, with the replayed codes and
  the data running, and a fit of the slicer's response to each bit predicts every compared
  crossing, since the crossings spread over about 100 ps with the pattern. A run whose median
  crossing lands more than 10 ps from the edge samplers' decision is repeated once with its start
  moved, and the votes are counted over the compared bits only.
- **Clock scale from the pre-run's few words.** A line through the pre-run's edges from 23 to
  35 ns against the replayed codes' nominal cycles gave the DCO's scale, 746 ppm above the
  anchored model at slow, where the compared bits ran 44 ppm below it. The DCO lags each
  fine-code step by 5 to 10 ns and overshoots when it steps back, and two words of dither do not
  average that out. The slow lane landed 26 ps off and ran again, 53 minutes in all. The clock is
  now carried on the anchored model's frequencies from the pre-run's phase. Read again on the
  saved runs, that prediction misses the compared bits' edges by +2.2, -1.5 and +10.6 ps at slow,
  typical and fast, against -27.7, -3.6 and +8.7 ps for the fitted scale.
- **Lane cut off by its time limit.** At the accuracy settings the first lane on the logic's codes
  was still in its main run after 25 minutes and signoff stopped it. The lane and direction
  benches now have 60 minutes.

Logic
-----

- **False lock at the full bit rate.** With data at -40 % (750 Mb/s) the band search walked up,
  because the net count aliases beyond about +50 % DCO offset, and the loop settled with the DCO
  at 750 MHz. Each bit was then sampled by both D0 and D180, the votes balanced and the net count
  was zero, so lock was flagged. Transitions are now counted from each D0 sample to the next D180
  sample and from each D180 sample to the next D0 sample, and lock needs at least 64 of each a
  window. The case now ends in a phase-lock time-out with the failure flag.
- **Band ahead of the fine code.** At a fine-code rail the band register moved one ck_div4 cycle
  before the loop filter reloaded the fine code, so the DCO saw the new band with the railed code
  (band 3 fine 0 after a move down from band 4 fine 0) for one word. The band now waits for the
  load, and both codes change on the same edge (case fine_rail_moves_band).
- **Bench could not find its cases.** cocotb's runner hands the calling process's sys.path to
  the simulator as PYTHONPATH and overrides a PYTHONPATH given in extra_env, so the case module
  was not found. The bench now puts the project root and the case folder on sys.path before it
  calls the runner.
- **Runner without its build.** A second runner object from get_runner() fails in test()
  ('_vhdl_sources'). The runner that built the model must also run it, so cosim.build returns
  its runner.
- **Two cycles of proportional latency.** The vote was formed from the registered demux word and
  then registered into prop_up and prop_dn, so a sample reached the DCO three words later and the
  proportional output held one sign for about five words on average: 0.078 UI of peak phase error on
  nominal parameters against 0.045 UI. The vote now takes the word at the demux pins and is
  registered once, which gave 0.057 UI.
- **One cycle was not enough.** With two words from a sample to its effect, the limit cycle still
  overshot by about two proportional steps (0.016 UI each) plus the sigma-delta's dither. A vote
  margin cut it to 0.044 UI but let 0.2 UIpp of sinusoidal jitter at 2 MHz through to 0.096 UI, and
  a flat half gain is slew-limited at that jitter. The first votes of each sign now drive the cell
  on alternate votes and later ones on every vote (0.028 UI nominal with four such votes).
- **Ramp tuned on nominal parameters.** Four half-rate votes left 0.043 UI at fast once the DCO
  curve was refined, with 0.0016 UI of margin. Six give 0.038 UI at fast and the same figures at
  typical and slow, so the length is a register field with a reset of 6.
- **Ramp state behind the vote.** Deciding the ramp's run length from the new vote put three gates
  after it (-0.38 ns on a shallow vote at ss_100C_1v60). The run is now brought up to date from the
  registered vote, so only one AND gate follows the new vote.
- **Majority too deep for one cycle.** Two popcounts and a compare mapped to 5.8 ns at ss_100C_1v60
  and a tree of signed slot votes to 4.5 ns against 3.2 ns (quick synthesis, no placement). Not
  fixed: the specification asks for a majority vote, and the unanimous vote (2.9 ns) is the measured
  fallback.
- **Band limit reads as noise.** With band_max holding the DCO about 16 % below the rate, the
  first frequency-lock window saw 320 or more opposite-state jumps, and training failed with cause
  noise rather than a time-out. The failure flag is right, but the cause points at the input. A
  cause of its own would need the net count's sign over several windows, because noise and a far
  DCO both give many jumps. Not changed.
- **Reset band before the clamp.** The DCO runs on the reset start band during reset and for two
  ck_div4 cycles after it, before training clamps the band to band_min..band_max. A BAND_MAX reset
  below START_BAND would let the DCO start above the limit, so elaboration stops on that
  combination. Found by reading the code.

Model
-----

- **Training curve too narrow.** The lane and scan benches train on a curve swept only about
  625 MHz, with the other bands scaled from the typical ratios. At 610 to 640 MHz band 4 became
  estimated, the typical start code near 562.5 MHz moved from band 5 fine 44 to band 4 fine 62,
  and the band search ended in band 7 instead of 8 (an offline check on the model).
  The window is 600 to 650 MHz, which lands on the same codes as the full curve at every corner.
- **Slow tail of the pulse.** The nominal channel-plus-CTLE pulse stays above 0.1 % of its peak
  for 73 ns (about 90 UI), because the skin-effect loss keeps falling at low frequency. A direct
  sum over that pulse cost about 90 terms a sample and 2 ms a word. The step response is now
  split: its first 12 UI take the jittered edge times, and the tail is convolved once on the
  jitter-free bit grid.
- **Crossings on a coarse grid.** Zero crossings interpolated on a 25 ps grid moved by up to a
  grid step with an ideal (one-tap) pulse, and near a quadrant boundary the DET states toggled,
  giving 3 false down pulses in 300 words at 1 % slow. Crossings are now bisected on the signal
  itself to 0.2 ps.
- **Bathtub centre.** Half a UI after the step's 50 % point lay about 0.08 UI from the eye centre
  of the nominal pulse, so the bathtub was lopsided. The bathtub is now centred on the middle of
  the error-free run of a sampler with no offset.
- **Error count lost its alignment.** The first BER runs at slow reported half of the 10^6 bits
  wrong while the RTL's checker counted none: the alignment search (512 bits either way) was
  shorter than the lag that a training from 10 % below the rate builds up. Errors are now counted
  against the sent bit under each sampling instant, which the model knows, with no search.

Logic flow
----------

- **Crash in the repair after global routing.** With about 470 failing endpoints, OpenROAD stopped
  with signal 11 in the timing repair that follows global routing, after 11 minutes in that step
  and 19 minutes of flow. That repair was skipped for one run (SKIP_INCREMENTAL_REPAIR), which left
  70 ps of hold slack at fast against routed parasitics. On the word-parallel logic the repair
  runs again without a crash.
- **Adders mapped to full-adder cells.** The stock sky130hd synthesis maps every adder onto the
  kit's ha and fa cells as ripple chains, which ABC cannot restructure. At ss_100C_1v60 one fa_1
  costs 1.1 to 1.2 ns, so the PRBS checker's seeding run reached -44.9 ns of slack and the vote
  into prop_up -5.0 ns (synthesised netlist, slow Liberty, 5 % derate, no wires). The flow now
  runs without the adder map (ADDER_MAP_FILE empty), and the remaining sums take the flow's
  Kogge-Stone carry map.
- **Counts formed by serial increments.** The PRBS checker, the rotation detector, the activity
  monitor and the training sequencer counted bits of a word in a loop of conditional increments,
  which synthesis keeps as a row of adders. After global routing, at ss_100C_1v60 with the 5 %
  derate, the checker's seeding run had -34.4 ns of slack against the word clock's 6.4 ns, and
  the detector's window sums -11.2 ns and the activity sums -8.8 ns against 3.2 ns. The checker
  now predicts the word from a fixed XOR matrix of the last 31 bits, counts its errors with a
  popcount tree and seeds on four clean words, and every per-word count is a registered popcount.
- **Two cycles were not enough for the window arithmetic.** A first word-parallel version
  registered each word's counts, kept 12-bit window sums and gave training's judgements and the
  integral update two or three registered cycles, and still missed ck_div4 by 4.7 ns in a quick
  synthesis at the slow Liberty with the Kogge-Stone map and repair_timing. At ss_100C_1v60 a
  dfrtp_1 takes 0.76 ns from clock to output and a maj3 stage about 0.7 ns, so a cycle holds about
  three gates or one full adder. The window sums are now kept in carry-save form and settle over
  11 cycles after the window's end, net and its magnitude settle over 13 more, training compares
  2-bit chunks over two stages and registers each outcome ahead, and the integrator is nine
  base-4 digits with registered carries. Training now decides 38 ck_div4 cycles after the
  window's end instead of 5, within the 320-cycle window. The quick synthesis then met ck_div4 by
  21 ps.
- **Majority vote into prop_up at the slow Liberty.** Placed, with the clock tree and the 5 %
  derate, the vote from the demux pins reached the prop_up flop at 9.26 ns against a required
  4.41 ns after global routing (the tree's latency is 1.54 ns at slow), 4.85 ns late. A one-cycle
  vote built from slot, pair and quad thermometers still missed by 2.0 ns in the quick synthesis.
  The quad counts are now registered at the pins and the majority formed in the next cycle, so
  prop_up and prop_dn leave their flops two ck_div4 cycles after the demux word.
- **Register port decoded from the pins.** Decoding the address straight from the port into the
  read mux failed at ss_100C_1v60 by 0.6 to 1.0 ns. The port is registered, so a write takes
  effect a word-clock cycle after its strobe and read data appears two cycles after the address.
- **Eye scan at ck_div4.** The sequencer's count and word counter missed ck_div4 by 4.3 ns. It now
  runs on ck_div8 and compares two demux words a cycle.
- **Duplicated flops merged.** Copies of a high-fanout flop (clear, load) with the same input were
  merged back into one by Yosys, even with a keep attribute. The copies now differ in their reset,
  so synthesis keeps them apart.
- **DCO controls timed from the clock port.** With every internal path met, the routed logic still
  missed setup at ss_100C_1v60 by 0.665 ns, on the twelve band, fine, prop_up and prop_dn ports
  alone (three runs, identical). Their output delays counted from the ck_div4 port, so the clock
  tree's 1.2 to 1.4 ns at slow and a set flop's 1.3 ns from clock to output left no flop able to
  meet 2.2 ns. The DCO samples none of these, and each is changed next by its own flop a period
  later, so the tree's latency cancels. They are now held to the period less the same settling
  allowances (0.8 and 1.0 ns) from their launching flop, and the slow corner meets by +0.123 ns.
  At 625 MHz the proportional step then reaches the DCO about 2.6 ns after its flop's edge, which
  the model, working in whole ck_div4 cycles, does not hold.
- **Pin access dominates the run.** On two threads and 14,652 instances, pin access took 522 s in
  global routing, 503 s again in detailed routing and 539 s a third time in the detailed routing
  that follows the repair of a single antenna violation. The first detailed-route iteration left
  4,509 violations (2,083 of them met1 shorts) at a 40 % core utilisation and a placement density
  of 0.60. The whole flow took 68 minutes of wall time and 6,702 CPU s, on a machine loaded with
  other runs. Without the count map the logic places as about 5,800 cells, and the flow runs on
  four threads.

Eye scan
--------

- **Scan phases 6 and 7 a slot apart in the model.** The model samples every scan phase k/8 of a
  period after D0 of the same slot, but the logic has the lane's capture mux retime phases 6 and 7
  on ck4 (on ck0 phase 7 would be retimed 0.2 ns after its sample and phase 6 0.4 ns), which takes
  their bits from the slot before. Compared as the lane delivers them, the model's bits left the known eye open at
  phases 0 and 1 only (0.5 UI of a 1 UI eye). The logic follows the lane, and the model now takes
  phases 6 and 7 from the slot before as well.
- **Stale scan status after a start.** Read at once after the start write, the scan status still
  showed done and the previous scan's 24 points, because the start reaches the sequencer on
  ck_div4 after the write and the status is registered again on ck_div8. The status is valid one
  word-clock cycle after the write, and the register table says so.
- **Open steps over two bits.** The eight phase steps of scan_sel span a DCO period, which is two
  UI, so counting every open step at 0.25 UI read a 0.75 UI eye as 1.5 UI. Steps k and k + 4 sit
  at the same place in the UI, on the even and the odd bit, so the scan bench folds them, and a
  place is open only when both of its steps are free of mismatches.
- **Signed width error against a lone maximum.** The scan row has a maximum only, and sign-off fails
  a figure that meets a lone maximum only by being negative, so a scanned eye narrower than the
  lane's would have failed the row at any distance. width_error_ui is the magnitude of the
  difference, and the signed difference is printed as width_difference_ui.
- **Scan select glitches.** When scan_sel and scan_cap move, the phase mux and the capture mux can
  give the scan demux an extra or a missing edge, which moves every bit loaded before it in that
  word by one slot. scan_sel moves half a word after a predicted ck_div4 load, and the word that
  holds the change is dropped.
- **Variable repeat count.** In the scan_offset deck, ``repeat $rounds`` inside a ``foreach`` read
  the count when the loop was parsed, before the variable was set, so ngspice reported an undefined
  number and ran one trial a search. The narrow and the full searches now have fixed counts.
- **Scan DAC sweep time.** A bisection of twelve decisions at each of the 128 settings, each from a
  fresh operating point with the CTLE in the deck, would take about 15 CPU minutes. Each search but
  the first on a sign started in an 8 mV window next to the last threshold (five decisions,
  0.25 mV) and fell back to the full range when the threshold lay outside, and the clock edge moved
  from 0.4 to 0.1 ns so each transient is 0.8 ns. That still cost 434 to 478 CPU s a corner (702
  decisions). Each search now starts +-0.5 mV about a threshold predicted from the last step on the
  same sign that changed the same low bits, checks the window's ends and moves past an end at
  twice the width when the threshold lies outside it. It takes 347 to 378 decisions and 214 to
  236 CPU s a corner, with every code within 0.25 mV of the old search.
- **Compared bits without the mux delay.** The logic compared each scan phase with the data bit
  at its nominal place, but the phase mux delays ck_scan by about 0.36 UI at typical, so phases
  1, 2 and 5 read 10, 7 and 9 mismatches in 16 in an open eye on the transistor lane. The logic's
  table now takes phases 1 to 4 with D180 and phase 5 with the next D0. It holds while the mux
  delay lies between 0.25 and 0.5 UI.
- **Sixteen scan decisions a step.** The scan sampler decides once a DCO cycle (2 UI), so 16
  decisions at each of the eight steps need 256 UI, which does not fit a deck of about 150 UI. The
  CI scan takes 8 decisions a step over 20 UI, and bits sampled or retimed across a change of
  scan_sel are dropped.

Co-simulation
-------------

- **Alignment window too short.** The error cross-check of the model bench aligned the received
  bits on the sent stream by searching 512 bits either side of the received index. After a
  training from the 10 % low start the receiver lags the sent stream by more than that, so a slow
  run reported 499,004 errors per million while the RTL checker counted none. The probe of 256
  received bits is now matched against the whole sent stream by one FFT correlation, and the
  best position nearest the received index is kept.
- **Relative work folder.** ``cosim.run`` passed the request file to the simulator as a path
  relative to the caller's folder, but the simulator runs in the build folder, so it found no
  request and wrote no result. The build folder is now resolved first.
- **Arrays copied on every chunk.** The lane model concatenated its bit, edge and tail arrays and
  recomputed the whole change array for every chunk of 2048 bits, and kept every tail point
  (16 a bit). Over a run of 10^6 bits the tail alone reaches 128 MB, and the copies add up to
  about 30 GB (estimated from the array sizes). The arrays now grow in place and are trimmed to
  64 UI behind the word every 8192 UI.
- **Harness overhead.** Two timer waits, two clock writes and nine ``int(handle.value)``
  conversions a cycle cost about 0.11 ms, more than a third of the model's own word. The clocks
  now come from cocotb's clock in the simulator, a cycle waits once on the falling edge of
  ck_div4, and the outputs are read through the simulator's integer read, which Verilator allows
  because it holds no X or Z.

Measurements
------------

- **Four-state count on random data.** On random PRBS the four-state count came out 8 % below the
  ideal at 5 % offset. A run of five or more equal bits lets the phase move past a whole quadrant,
  and that opposite-state jump gives no pulse, as the detector's table says. The exact-count test
  uses a clock pattern, and random data gets a looser bound.

State encoder retimers
----------------------

The retimers are StrongARM latches with an SR latch behind them, fed by an XOR and XNOR pair.
Figures are from the state_encoder bench at ss, -40 C, 1.71 V unless another corner is named, and
from the schematic.

- **Floating half of the StrongARM.** With the XOR pair at the rails, one input device is off, so
  that half's integrating node floats and its latch device carries no current. A capture that
  the input reversed part-way through then hung near mid-rail, and 1 ps from the window's edge
  the output still sat 270 mV from a rail 0.7 ns after the edge (scratch deck, one retimer). A
  minimum always-on device now bridges the two integrating nodes, and the latch pair uses
  low-threshold NMOS, which brought the same case to under 1 mV.
- **Inputs of the XOR pair out of step.** The XOR and XNOR took q0 and q90 straight from the pins
  and their complements through an inverter, so the two outputs moved an inverter delay apart.
  The retimer then decided 77 ps later for a falling q0 than for a rising one, which gave a hold
  time of +26 ps against at most 0 ps and left a retimed bit 180.4 mV from a rail. The true inputs
  now pass through always-on transmission gates that match the inverters, and the hold time is
  -22 ps with the same latch.
- **Larger latch, slower resolution.** Against a fixed tail (2 um) and input pair (1 um), wider
  latch devices resolved more slowly. With 1.5 um PMOS, latch NMOS of 3, 2 and 1.5 um left a bit
  158, 91 and 69 mV from a rail, and with both at 0.75 um it was 31 mV. The narrow pair most
  likely wins because it loads its own outputs and integrating nodes less. 0.75 um was kept.
- **Bench clocks out of step with the data.** Through a ring inverter and the clock buffer the
  retiming clocks arrive 250 to 420 ps after their sources over the corners. With the data placed
  on the source timing, the inputs at ss cold moved within 100 ps of the edges where the bench
  reads them, and it counted 6 errors that were its own. A short first run now times the clock
  paths and moves the clock sources to put the edges where the data expects them.
- **Probe clock before time zero.** The probes' first clock rise, which captures the level before
  a test, came 0.4 ns into the run, so at ss cold its source would have had to start before time
  zero. The probe edges moved 1.6 ns later.

Scan DAC from unit cells
------------------------

The figures of the first four entries come from scratch decks built like the scan_offset and
sampler benches, at typical unless a corner is named.

- **Static current into the integrating nodes.** Unit NMOS sinks steered between intp, intn and a
  dump to vdd drew their current through the precharge PMOS, so the selected node started each
  evaluation 193 mV low at 48 uA and 448 mV low at 96 uA (typical). The threshold grew from 53 mV
  at code 16 to 212 mV at code 32. The current has to flow during evaluation only.
- **Clocked sinks on the integrating nodes.** With a clocked footer under the same sinks, the
  cells' drain nodes (about 58 fF for the 32 cells of bit 5) followed the integrating nodes to
  ground after each decision and were charged again from them while they precharged. intn still
  sat at 1.48 V when the next evaluation began, and the DAC was not monotonic (-15 mV at code 16,
  +68 mV at code 63 at typical). Injecting the several hundred microamps that +-180 mV needs
  puts that much junction on the nodes, so the DAC now drives an offset pair instead.
- **Offset pair at the input's common mode.** An offset pair the size of the input pair with its
  gates near 1.35 V doubled the scan sampler's hysteresis at code 0 (11.2 mV against 4.6 mV).
  With the gates at about 1.0 V from a replica diode, wider precharge devices (2 um) and about
  4 fF of MIM on each integrating node, it is 4.3 mV, with 174 ps of resolve time against 175 ps.
  5 fF gave 4.0 mV but 4 ps more resolve time at slow.
- **Gates referred to vdd.** Gate resistors hung from vdd and pulled down by unit sinks put the
  pair's common mode at 0.56 V (ff, 125 C) to 1.01 V (ff, -40 C), because the drop follows the
  bias current. The unit cells now source into resistors that return to the replica diode, so the
  gates sit at 1.02 to 1.07 V at typical, ss at -40 C and ff at 125 C.
- **Range at 125 C.** The gate difference at code 63 stays within 414 to 572 mV at every corner
  and temperature end, but the threshold there moves from 153 mV (typical, -40 C) to 263 mV
  (typical, 125 C) and 355 mV (ff, 125 C), while ss at 125 C gives 200 mV. The offset pair gains
  on the input pair when it is hot, except at ss, and the causes have not been separated. The
  range is pending.
- **Unit current from a Vgs reference.** To give the gate difference a falling temperature
  coefficient, the unit cells were mirrored from a Vgs-over-R reference inside the cell (high-poly
  resistor, as the gate resistors). In a scratch deck at typical the gate difference at code 63
  rose instead, from 386 mV at -40 C to 447 mV at 125 C, and the threshold there from 93 to
  220 mV. A wider reference device (20 um) still rose to 424 mV. The cause was not found in the
  time given, and the cell keeps its mirror from ibn.

DCO band legs and second drawing
--------------------------------

Figures in this section come from the extracted DCO (``make pex``) on the dco bench's own deck
(bias block, clock buffers and lumped loads) run from scratch decks, unless a row's bench is named.

- **Uneven bits of single band devices.** In schematic runs with a 35 fF wire estimate a phase, band
  legs and capacitors drawn as one device of each width gave carry steps into bits 2 and 3 of 6.8
  and 7.1 % against 5.7 to 6.3 % for the other steps (typical). Legs of one unit a finger, written
  as m parallel devices, held the fast corner's steps within 6.1 to 7.3 %, rising slowly toward the
  top bands.
- **Multi-finger units stop ngspice.** nfet_01v8_lvt at l = 1 in four fingers of 0.8 to 1.2 um
  stopped ngspice at every corner (Pclm not positive), while one, two or eight fingers of the same
  width ran, and nfet_01v8 at l = 0.15 in two fingers of 3.3 um stopped it at ff only. Legs written
  as one device of 2 to 8 fingers also stopped the transient at tt and ss (time step too small at
  the footer switch drivers). Legs are now m single-finger units, as the extraction writes them, and
  every new size was loaded at tt, ss and ff at both temperature ends before use.
- **Leg rows on a shared track band.** Rows whose stubs cross another row to reach the same band
  share its lanes, so the leg and switch rows placed above the header row needed 54 um of lanes
  against a 29 um column, and the script stopped with no free lane. Each leg row has a band of its
  own now, and a local net in two bands is joined by a riser inside its column.
- **Fine range falls in the top bands.** The fine DAC scales the control current and with it every
  header and leg, so its share of f was meant to hold in every band. On the extraction it fell from
  11.5 % in band 0 to 5.8 % in band 15 at typical, because the stage leaves current limit as the
  legs add current, and the band 14 to 15 overlap was 0.57 % of 625 MHz. A core 1.6 times larger
  moved band 15 only to 6.0 %. A fine reference of 13 units instead of 19 (more fine current) gave
  6.6 to 12.8 % and 2 % of overlap at typical, with a fine LSB of 0.146 % at the centre code (dco
  bench, typical, 23 base units).
- **Span short at ss cold.** The first extraction of the half-size ring (17 base units, legs of
  0.043 of the header) ran 582 MHz at band 15 fine 63 at ss, -40 C, and 461 MHz at band 0 fine 0 at
  ff, -40 C. One code spans 1.75 times from ss cold to ff cold, so the DCO needs a span over 2.2.
  Legs of 0.05 of the header, band capacitor units of 0.7 um and 23 base units give 309 to 723 MHz
  at ss, -40 C and 539 to 1,383 MHz at ff, -40 C.
- **Carry steps still small.** On the extraction the carries into bits 2 and 3 are the smallest
  steps (5.4 and 5.0 % against 6.4 % for band 0 to 1 at typical), because the stage current grows
  more slowly than the leg count. The legs are not trimmed for it.
- **Wiring not halved.** The leg rows, their switch gate lines (bg and bt, each to every column) and
  the second track band of each leg row raised the extracted wiring from 3.96 to 5.23 pF, although
  each phase fell from about 66 to 55 fF. Placing the bias rows under the last column, next to the
  risers, and narrowing the bias and control tracks to 0.3 um brought it to 4.72 pF.
- **Single-pin tracks under m4's minimum area.** Narrowing the bias and control tracks to
  0.3 um left seven tracks that reach one pin as 0.3 um squares, under m4's minimum area of
  0.24 um², and the dco configuration's DRC failed in the clean-clone CI run of commit 08c718a
  (its pex, LVS and rows passed). Short tracks are now stretched about their pins to 0.3 um²,
  which adds 0.4 fF of wiring.
- **band_max's top over 1.25 GHz by 65 kHz.** With 23 base units band 13's highest code (fine 63,
  prop_up) ran at 1,250.07 MHz at fast (dco.toml bench), and band 12's top at ss, -40 C would have
  been 627.7 MHz, too close to 625 MHz to keep as the reset. 22 base units moved every code down by
  about 1.3 %: band 13's top is 1,233.4 MHz at fast and 649.6 MHz at ss, -40 C.
- **Proportional step under 0.10 % when hot.** The proportional cells follow the fine unit, whose
  share of f falls with temperature: the step is 0.095 % at slow (ss, 125 C), 0.085 % there with low
  passives and 0.115 % at typical, 125 C, against 0.13 to 0.15 % at -40 C (dco bench). A larger step
  would raise the limit cycle at ff, -40 C, which sets the phase error in lock, so the cells stay at
  l = 1.5.
- **Eye-scan case moved by the reset band (open).** With the start band reset at 7, the logic
  bench's known-eye scan found the d180 eye open at scan phases 2 to 4 against the expected 1 to 4.
  The case trains from band 8, but until training loads that band the model DCO runs at the reset
  band, which moves the phase at which the loop lands, and the outer scan phases of the known eye
  sit at its edges. The same bench with the reset at 8 passed every case.
- **Peak phase error in lock, third attempt.** The open item of the DCO layout section closes on the
  redrawn DCO: the model bench gives 0.0336, 0.0307 and 0.0274 UI at fast, typical and slow as the
  worst of five landings (curve shifted by -0.2 to +0.2 %), with the fine LSB at 0.198, 0.154 and
  0.115 % and the proportional step at 0.167, 0.128 and 0.095 % of f at the code nearest 625 MHz.

DET flop regeneration
---------------------

- **Regular-threshold latch loop at ss cold.** At ss, -40 C, 1.71 V the sum of Vtn and Vtp is
  about vdd, so the latch inverters and keepers of the first DET flop had little gm at mid-rail
  and regenerated with a time constant of about 85 ps on a scratch deck (94 to 111 ps in the
  review's runs). Wider devices scaled gm and capacitance together. The latch inverters and the
  keepers' data devices are now low-threshold (the PMOS at l = 0.35, the kit's shortest), the
  keeper clock switches stay regular, and the loop devices are about 2.5 times wider so the fixed
  load of pass gates, mux inverters and wire counts for less. The same scratch deck gives about
  29 ps at ss cold. Regular-threshold PMOS in the loop gave 74 ps.
- **Slow path from the latch to q.** With a fast loop, q still settled about 200 ps after the
  latch node at ss cold, through the mux inverters, the stacked mux and the output inverter. The
  mux inverters are now low-threshold and twice as wide, the mux stacks 4/2 um and the output
  inverter 1.5/3 um, which took about 100 ps off that delay on the scratch deck.
- **Limiting amplifier input coupled through 14 pF.** The limiting amplifier bench feeds the front
  end through MIM coupling capacitors, whose 1.4 ns time constant with 100 ohm let the input sag
  back to zero within a 2 UI run, so lad gave an extra edge. The det_flop bench drives the pads DC
  coupled at 0.9 V, as the lane's driver does.
- **Six-digit alter values.** ngspice prints a vector into an alter command with six significant
  digits, so a tap edge near 1.4 ns moved in 10 fs steps and the balance search stalled below
  that. Whole picoseconds now go on one source and the fraction on another.
- **Time step changed between search and resolution.** The first resolution runs used a 10 ps
  step against 20 ps in the search, which moved the balance point by more than 1 ps, so a flop
  1 ps either side of it settled to the same level. Search and resolution runs now share their
  settings, and the tap edges come from tanh sources, so moving an edge adds no breakpoint.
- **Two flops near balance at one data edge.** With all four flops on lad deciding at the same two
  data edges, a metastable flop kicked the other through lad, and a femtosecond move of one tap
  flipped the other's decision. With one deciding edge for each flop and a clean edge after each,
  a 10 fs move of the other taps still flipped a decision in the same run, so the balance search
  and the resolution runs now take one pair at a time with the other taps 700 ps early.
- **q settles on one side only.** The latch node's metastable level sits on one side of the mux
  inverter's threshold, so on that side q reaches its new level while the latch still hangs. Its
  settling time rose by 22 ps and then 2 ps over two decades of distance, far below the latch's
  own time constant. The time constant is now taken on the closing latch node, which settles late
  on both sides.
- **Step noise near balance.** Under the trapezoidal rule at reltol 1e-3 the latch node fell on two
  branches from run to run near balance, and gear at reltol 1e-3 still jumped by up to 12 mV
  (about 80 fs of tap shift). The deck runs gear at reltol 1e-4. At distances of 0.01 ps the fit
  was still bent by up to half, so the distances are 1, 0.3 and 0.1 ps, and the fit is refused
  when a point misses it by more than 15 % of its rise.
- **Static current from the operating point.** The first det_flop deck read the four flops' static
  current at the operating point, which at typical, -40 C left a latch at its metastable level and
  gave 570 uA. The deck now takes the least draw between tap edges in the 5 ns hold.
- **One set of distances for four pairs.** In the rr pair (rising data, rising tap) the
  latch closes while its node still slews down through the NMOS pass device, so at typical,
  125 C a tap 0.1 ps from balance already leaves the node about 50 mV off its metastable level
  and it resolves in about 200 ps at 1, 0.3 and 0.1 ps alike. The other pairs regenerate with
  about 30 ps there, and at 0.01 ps they sat in the step noise. The fit is refused for rr except
  at ff, 125 C. The distances now follow each pair's own slew at the closing latch node.
- **Other taps left at the bracket end.** The first cut of the short-pattern search ran both bracket
  ends with every tap moved together and left the other three taps at the data edge itself, about
  150 to 340 ps past their balance points, while one pair was searched. Their flops switched next
  to the deciding edge and the rr and rf settling times at ss, -40 C no longer grew toward balance.
  The other taps now go back 700 ps ahead of the data edge before each search.
- **Sensitivity read at the tap edge.** The first distance rule took the closing latch node's level
  at the tap's mid-rail crossing from steps of the search. There the node of every pair still sits
  near its rail, and the step-to-step differences (2 to 3.5 mV/fs at ss, -40 C) came from the
  kicks of other steps rather than from the tap shift. The rule now takes the node's steepest slope
  within 100 ps of the tap edge in the step nearest balance, which gives 0.005 to 0.014 mV/fs at
  ss, -40 C and ff, 125 C.
- **No regeneration to fit in rr and fr at ss cold (open).** With the distances set from each pair's
  slew (4, 12 and 40 mV on the closing node, 0.36 to 3.6 ps in rr and 0.40 to 4.0 ps in fr at ss,
  -40 C), the rr latch node settled in 215 to 233 ps at every distance and fr in 162 to 241 ps with
  no trend, while rf and ff gave 23.5 to 36.4 ps. A scratch sweep of the rr tap over 4 ps in
  0.2 ps steps, on a range that missed the balance point, showed the latch node 80 ps after the
  data edge rising by about 4.5 mV a picosecond, with one step 68 mV off that line. This points to
  latches that are still driven through their pass devices when they close, and to step noise of
  tens of millivolts on that node at ss cold, but the two have not been separated. det_flop_tau
  stays unmeasured at ss cold.

- **Slow rf decision at ss, 125 C with low passives (open).** In the crossings run of the det_flop
  bench the rf flop (rising data, falling tap) took 998 ps from data edge to q in the first run,
  against 153 to 221 ps for the other pairs, the bracket ends did not settle to opposite rails,
  and no balance point was found (clean-clone CI run of commit 08c718a). The new flop's
  recorded runs covered ss, -40 C, ff, 125 C and typical only. The cause was not separated.

Lane on the redrawn DCO
-----------------------

- **Dithered code off the static curve (open).** On the redrawn DCO the typical lane ran 690 ppm
  above the model's curve over the compared bits (row lane_model_frequency, lane bench alone at
  typical, band 7 fine 27.8), and 263 ppm below it in the pre-run, where the lower code is held.
  The first drawing gave -44 ppm there. The fine DAC moves the stage bias lines, which settle for
  5 to 10 ns after each step, so a code dithered every word does not run at the mean of its two
  static frequencies. Why the redrawn DCO shows more of it was not separated. The pre-run's edge
  prediction was 38 ps off, so the lane repeated its main run once for alignment. The drift over
  the compared bits stayed at 0.0857 UI and every PRBS row held. The model still anchors on
  static codes.
- **Drift past 0.1 UI at fast (open).** In the clean-clone CI run of commit b357380 the fast lane
  ran 1,100 ppm above the model's curve over the compared bits and drifted 0.1389 UI, against
  0.1 UI (row lane_drift), while every PRBS row held. Typical ran +631 ppm (0.0906 UI) and slow
  -129 ppm. The typical and fast lanes repeated their main runs for alignment. The fix belongs with
  the dithered code's frequency, which the model does not yet follow.

State encoder bench cost
------------------------

Figures are from the state_encoder bench at ss, -40 C, 1.71 V on the schematic, with ngspice run
directly on the deck that signoff writes.

- **Main run at a 50 ps step.** The main run spends most of its time points at the maximum step,
  so raising that step from 10 to 50 ps looked like the largest saving. Above 25 ps the time points
  at the clock and retimer edges set the cost, and 50 ps saved only 5 CPU s more than 25 ps
  while tcq moved from 228.6 to 241.3 ps. The main run uses 25 ps (230.5 ps).
- **Stub timing tied to the step.** The deck tests' stub encoder fires its bridges at the first
  time point past the threshold, so with 25 ps steps in the main run its tcq came out 19.7 and
  23.1 ps above the stub's delay and half ramp against the 10 ps that the test allowed, and a
  linear 50 ps clock ramp read as 31.1 ps between 20 and 80 %. The tests now allow one main-run
  step.
