Design review
=============

The architecture (Nepta architecture, all sections) was read twice for faults before any design
work, each time from the requirements and the architecture alone, and nothing was simulated for
either reading. The first reading gave DR-1 to DR-9, the second DR-10 to DR-13. A third reading, of the first cut's
netlists, benches, design notes, function waveforms and sign-off run, gave DR-14 to DR-20. The
noise change doubled the capacitors and the current and gave gm_cell a pin of its own, so the
requirements, the architecture and that change were read once more, without simulating, which
gave R-1 to R-4. The plan's change for 125 C, a drawn bias_dac, a third range and a fourth-order
ladder was read once, which gave DR-21 to DR-25, and a reading of the landed netlists, records and
a clean-clone CI run gave DR-26 to DR-32. DR-33 on are faults that later runs found. Each row gives the failing case, its severity, the fix or
the reason for none, and the row, bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - With separate output mirrors in G1 and G4, the DC gain spreads by 0.4 to 0.7 dB at one sigma
       over mismatch.
     - high
     - G1 and G4 share their mirror diodes, so the DC gain is the ratio of two NMOS pairs.
     - rows dc_gain_lo and dc_gain_hi (10 samples); the gm_cell bench prints one cell's G in both
       ranges and their ratio (row mirror_ratio)
   * - DR-2
     - At ss, -40 C and 1.62 V the standard PMOS diode pulls the input pair out of saturation.
     - high
     - lvt diodes and mirrors, a wide-swing diode and cascode biases from replicas of ib.
     - row headroom at ss (-40 C, 1.62 V): worst saturation margin of every signal-path device
       over a tone, codes 0 and 15, both ranges
   * - DR-3
     - Node X carries three CMFB loops. Breaking one measures a meaningless margin.
     - high
     - The cmfb bench breaks every CMFB of a node at once and injects voltage and current there.
     - row cmfb_pm, at X, at Y with and without the load, both ranges, codes 0 and 15
   * - DR-4
     - With a constant reference, the held-code cutoff moves by +31% at -40 C.
     - high
     - PTAT reference on iref in every bench.
     - rows cutoff_temp_lo and cutoff_temp_hi
   * - DR-5
     - Input noise at 125 C reaches 250 to 290 uVrms.
     - high
     - Larger capacitors and input devices, PTAT reference. The first cut still misses (see the
       design notes).
     - row noise, which prints the five largest contributors
   * - DR-6
     - Trim quantisation and supply sensitivity exceed the 5% budget.
     - high
     - gm/Id of 8 to 10, supply sensitivity checked at three supplies.
     - rows cutoff_lo and cutoff_hi at 1.62, 1.8 and 1.98 V
   * - DR-7
     - One trim port for two codes leaves a range 7% off at a live range switch.
     - high
     - trim_lo and trim_hi, selected by range in the decoder with one mux a bit.
     - row function_tt (live switch, unequal codes), rows logic_bench and logic_reset
   * - DR-8
     - The sampler's charge leaves C2 at every hold phase.
     - high
     - The rows keep the sampler in track. C2's MIM part is 11.3 pF against the 4 pF load.
     - ``make sampler`` (DR-17)
   * - DR-9
     - Start-up criterion, CMFB bias, mirror pole and CI time.
     - low
     - Start-up reads the output common mode, the CMFB takes its bias from the OTA's ib diode, the
       trim search reads a handful of AC points a code.
     - row startup; trim tests
   * - DR-10
     - With the CMFB diode switched 1:4 with the sinks, the sink current cannot follow the 4:1
       range change, and the high range's outputs rise towards the supply.
     - high
     - Shown from the current balance, not simulated, since the first cut was built with the fix.
       The cmc diode stays fixed and only the sinks switch. The high range's loop at X then has
       four times the gain and four times the gate load on cmc, so the sinks were made small and
       the CMFB current doubled (design notes).
     - row cmfb_pm at X, high range, code 15
   * - DR-11
     - THD and DC gain measured at code 8 miss the low codes that fast parts trim to.
     - high
     - The thd and dcgain benches trim at 27 C and 1.8 V and hold the codes, and the project's own
       row thd_ff_cold adds the fast process at -40 C.
     - rows thd, dc_gain_lo, dc_gain_hi, thd_ff_cold
   * - DR-12
     - No bench checks the DAC's range and largest step, so a swapped or dead leg passes every row.
     - high
     - A bias_dac bench sweeps all 16 codes and prints the end ratios, the largest and smallest
       step and the match of the four outputs.
     - the project's rows dac_step, dac_ratio_lo, dac_ratio_hi and dac_match; the planted fault
       with two legs swapped (tests/cases/bias_dac_swapped_legs.patch), which fails dac_step
   * - DR-13
     - The rows that the specification sets on the extracted core sit in a configuration of
       schematics, so a layout that adds load on cmc would pass.
     - high
     - gm_cell has its layout key in the filter's configuration, so every row of the filter runs
       on the biquad with all four gm_cells as Magic extracts them, and every bench prints which
       gm_cell netlist it ran. The drawn cell has its own configuration of kind analog with the
       CMFB row of one cell.
     - every row of signoff/nepta.toml; signoff/gm_cell.toml (DRC, LVS, cmfb_pm_cell)
   * - DR-14
     - The function figure passes with a range pin that never switches or with trim_lo and
       trim_hi swapped.
     - high
     - The function bench holds each range's gain at its passband edge in the same run.
     - row function_passband
   * - DR-15
     - The headroom deck reads one half of G1 at a quiescent point with 35 mV of DC input.
     - high
     - The bench reads every signal-path device of the four cells, both halves, over a tone at the
       THD rows' swings, at ss and at ff. At ff and 125 C the wide-swing diode cascodes cannot
       saturate (design notes, headroom at ff).
     - row headroom: met at ss, unmet at ff and recorded out of reach
   * - DR-16
     - Rows with samples run at the typical corner alone, so DC gain and THD were never judged at
       ss and ff.
     - high
     - The locked limits pair each such row with a twin at ss and ff.
     - rows cutoff_lo_corners, cutoff_hi_corners, dc_gain_lo_corners, dc_gain_hi_corners,
       thd_corners
   * - DR-17
     - Half of C2 is the sampler's ideal 4 pF, which leaves C2 in every hold phase.
     - high
     - The fixture's sampler is kit devices (an lvt transmission gate and a 4 pF MIM a side), so
       the load follows the cap corner. C2's MIM part grew to 11.3 pF with the noise change, so
       the sampler is 26% of C2 rather than half. The clocked run is recorded in
       ``doc/sampler_run.csv``.
     - ``make sampler``; every row, through the fixture
   * - DR-18
     - The cmfb bench built its own copy of gm_cell from the leaves, and the fixture included the
       schematic gm_cell, so extracted rows would still simulate the schematic.
     - high
     - gm_cell has a pin of its own for the CMFB's output, which the biquad joins to cmc. The cmfb
       bench breaks the loop there, outside the cell, and no bench includes gm_cell itself.
     - rows cmfb_pm and cmfb_pm_cell; the gm_cell netlist line in each bench's log
   * - DR-19
     - The cmfb bench read the phase margin at the first unity crossing only.
     - medium
     - Every crossing is read, the worst is kept, and the gain margin is printed.
     - row cmfb_pm; tests of the loop measurement
   * - DR-20
     - The low range's response flattens near -58 dB between 250 and 500 MHz, and no row judges
       it.
     - low
     - The model records the response to 1 GHz in both ranges, and the datasheet states the floor.
     - ``make model_records`` (response record); the datasheet's stopband section
   * - R-1
     - C1 and C2 are single cap_mim_m3_1 squares of 62 and 75 um. The kit's Magic generator stops
       at 30 um a side and its KLayout deck flags capm.6 above 40 um, so they cannot be drawn as
       netlisted (the first cut's 44 um squares had the same fault).
     - medium
     - C1 is now six units of 25.22 um and C2 nine of 24.9 um, each a separate instance with the
       capacitance of the square it replaces (7.72 and 11.29 pF at typical, from the kit's model
       in an AC run). The cmfb_cell load
       is two of C1's units. The capacitors are not drawn yet.
     - rows cutoff, noise and cmfb_pm on the units; cmfb_pm_cell
   * - R-2
     - The sink degeneration is about 1 kOhm (0.98 kOhm in the schematic's model, 0.88 kOhm
       extracted), not the 1.4 kOhm first stated, so gm R is about 0.26 and the drop 20 mV. The
       vcn resistor is 4.5 to 5.2 sink resistors, not 3.5, so vcn sits 5 to 10 mV high at code 15.
     - low
     - The stated values are corrected. The rows stand, since they simulate the drawn device.
       Lengthening the resistors would cost CMFB margin at ss and -40 C.
     - rows mirror_ratio, headroom and cmfb_pm
   * - R-3
     - The biquad joins each cell's cmfb and cmc pins with no wire estimate, and in the drawn cell
       the two pins are 57 to 105 um apart (5 to 10 fF), while the worst CMFB loop keeps about
       52 degrees as extracted.
     - low
     - nepta_lpf carries 10 fF on each of cm1 to cm4, and the cmfb_cell deck the same on its cmc.
       cmfb_pm_cell went from 60.5 to 59.9 degrees at ff and -40 C
       (``signoff sim signoff/gm_cell.toml cmfb_cell --corner ff --at temp=-40``).
     - rows cmfb_pm and cmfb_pm_cell
   * - R-4
     - Four gm_cells (45864 um2) and the MIM capacitors (18938 um2) take 0.065 mm2 before the DAC,
       the decoder and the wiring, over the 0.05 mm2 budgeted in the architecture. The MIMs cannot lie over the
       cells, which use metal3.
     - low
     - The datasheet reports the drawn gm_cell and estimates the rest. The architecture's figure
       is a budget, not a row.
     - the datasheet's area section; ``gm_cell.area_um2`` of ``signoff run signoff/gm_cell.toml``
   * - DR-21
     - A fourth-order Butterworth loses 0.67 dB at 0.8 fc (0.98 dB with the cutoff 5% low), so a
       passband row to 0.8 fc within 0.5 dB cannot pass.
     - medium
     - The ladder's passband row ends at 0.7 fc (0.24 dB ideal, 0.36 dB at -5%).
     - not built yet: the ladder's configuration will hold it
   * - DR-22
     - At 1.62 V the output side has 0.62 V for a unit and its cascode with the common mode 20 mV
       high and a 30 mV margin, and widening the units 1.84 times for all of it breaks the lag
       budget. The cold end is thin too (CMFB tail +12 mV at ss, -40 C).
     - high
     - Studied on one cell at every crossing: cascodes four times wider at L 0.35, units twice as
       wide, a vcp diode at the units' length, wider bias units and split CMFB tails fit every
       output device at 1.62 V, hot and cold, but the change lost the thd row's samples and was
       not kept (design notes, the output stack at 125 C).
     - ``doc/records/headroom_hot_4_stack_study.txt``; crossings headroom cases (pending)
   * - DR-23
     - With range codes 01 and 10 for 10 and 20 MHz, a live switch passes through the 5 MHz code.
     - high
     - Gray-coded range pins, with skewed pins in the logic and function benches.
     - not built yet: the third range
   * - DR-24
     - Ten cells at the biquad's current give 6 to 8 mW for the ladder.
     - medium
     - Capacitors from the trimmed G less each node's own load, the power row at 7.5 mW.
     - not built yet: the ladder's configuration
   * - DR-25
     - The planned rows, range and ladder would take CI to about 400 CPU-minutes.
     - high
     - A CPU budget a configuration, the function bench made cheaper first, mended start-up
       crossings on the start-up deck, the ladder's rows mostly AC.
     - the function bench's windows (22 to 30% less CPU a run, signoff sim at tt, ss and ff,
       extracted); the README's cost table
   * - DR-26
     - The function bench at ff reads +15.8 and -15.1 mV of common mode, and the crossings 21 to
       34 mV at 125 C, code 9 (100 to 123 mV at code 15).
     - high
     - Cause found: the CMFB's tails leave saturation at code 15 and 125 C, and the diode cascodes
       are in triode at ff. The study's stack holds the common mode within 21 mV, but was not kept.
     - the headroom bench's common-mode figures (``cm_offset_mv``) in ``make crossings``; pending
   * - DR-27
     - At ss, 125 C, 1.62 V the passband tone reads -4.56 dB where the AC response gives about
       -3.5 dB.
     - medium
     - The function bench prints the AC gain of each passband tone at the same code and point and
       the difference. In the crossings run of 446c54c (extracted) the two agree within 0.35 dB
       (tone compression).
     - function bench figures ``passband_lo_diff_db`` and ``passband_hi_diff_db``
   * - DR-28
     - The headroom row is out of reach because of the diode cascodes at ff, but the output
       cascodes that fail at every 125 C crossing could be mended.
     - high
     - The study shows the output cascodes and units saturated at every crossing with a wider
       cascode at L 0.35 and a vcp that tracks, and the diode cascodes at ff and fs the one device
       class left, which is now the fourth record of the row.
     - row headroom (out of reach, four records); ``doc/records/headroom_hot_4_stack_study.txt``
   * - DR-29
     - The wider input pair met a stretch row at the cost of 4.8 dB of THD.
     - medium
     - THD margin comes first: on the study's stack, drawn and extracted, a pair of W 9 gains 2 dB
       and W 8 gains 5 dB, but W 9 fails the noise row and W 8 the tail's headroom at 125 C. The
       committed W 10.5 stays.
     - rows thd, thd_corners, noise; design notes (output stack at 125 C)
   * - DR-30
     - The crossings ran once, with the older pair, and no case is held by CI.
     - high
     - ``make crossings`` ran again with the committed pair. No failing case is mended on the
       committed netlists, so none became a row.
     - ``doc/crossings.csv``; signoff/pending
   * - DR-31
     - The filter's benches take 121 CPU-minutes and the function runs set the critical path.
     - high
     - The function bench's windows and run are shorter (22 to 30% less CPU a run, signoff sim at
       tt, ss and ff, extracted), before any row is added.
     - the README's cost table
   * - DR-32
     - THD over mismatch is HD2 from the output offset (sigma about 10 mV), and the worst of 20
       samples reaches -41.1 dBc.
     - high
     - The thd bench prints the offset. Three quarters of its variance is the PMOS mirror, so the
       sinks alone cannot give 6 dB, and each sink size that halves their share cost the loop 10 to
       25 degrees of margin (design notes, offset over mismatch). Not fixed.
     - rows thd, thd_corners; figure ``thd.offset_mv``
   * - DR-33
     - The CMFB loop at X had 43.6 degrees at ss with low passives, -40 C, 1.62 V, code 15.
     - high
     - The sink-gate switches sat below threshold. Three times as wide, they give 55.9 degrees
       (extracted, CI run of deffdea).
     - row cmfb_pm_rc_low
   * - DR-34
     - THD over mismatch misses -40 dBc cold: -34.95 dBc at ff, -40 C, 1.98 V (extracted, CI run of
       deffdea).
     - high
     - Not fixed. Pair linearity costs power and mirror area costs lag, and three attempts leave
       ff 2.4 dB short at best (schematic).
     - row thd_cold_samples (out of reach)
   * - DR-35
     - The datasheet's iref maximum holds only with the fixture's sampler switch (5.1 pF a side).
     - low
     - The datasheet states that load and that a lighter one lowers the maximum.
     - datasheet, operating conditions
