Crossings
=========

The function and headroom benches ran at every process corner of the kit (tt, ss, ff, sf, fs),
at -40 and 125 C and at 1.62 and 1.98 V, and each block's shortest bench (gm_cell, bias_dac,
headroom, function, cmfb and the trimmed cutoff) at slow and cold (ss, -40 C, 1.62 V), fast and
hot at low supply (ff, 125 C, 1.62 V) and with the passives against the transistors (ss with the
low resistor and capacitor corner, ff with the high one, at 27 C and 1.8 V). The cmfb bench also
ran at ss with low passives, -40 C and 1.62 V, and the thd bench with the thd row's five mismatch
samples at tt, -40 C (both supplies) and at ff, -40 C, 1.62 V. gm_cell is the extracted cell in
every case. All 64 cases come from one run of ``make crossings`` at commit 237c7d5 (the sink-gate
switches at W 5.04), recorded in ``doc/crossings.csv`` with every figure that the benches
printed. The headroom bench also gives the output common mode of X and Y at codes 0 and 15 in
both ranges (``cm_offset_mv``, the largest of them), and the function bench the AC gain of each
passband tone beside the transient's. The commands work once ``make crossings`` has written
``build/crossings/crossings.toml``.

Every case met its rows except these, which ``signoff/pending`` lists with their reasons:

* headroom at every 125 C crossing, at fs and -40 C, and at both passive crossings. At code 15 and
  125 C the output common mode sits well above vcm, and at tt, ss, fs and sf (1.62 V) the bench
  takes the point as latched. Elsewhere the diode cascodes or G3's output cascodes leave
  saturation (see the design notes).
* start-up at 125 C for tt, ss and fs, where the low range's output common mode sits more than
  20 mV above vcm at code 9, outside the band of the row, so no start-up time is read.
* the passband edge at ss, 125 C, 1.62 V (-3.77 dB against -3.5), at the deck's fixed code 9.
* THD over the mismatch samples at -40 C: -37.8 dBc at tt (both supplies) and -35.0 dBc at ff,
  1.62 V (design notes, THD over mismatch cold).

The table below is typed out from the CSV by
``benches/crossings.py --table doc/crossings.csv --rst doc/crossings_table.rst``.

.. include:: crossings_table.rst
