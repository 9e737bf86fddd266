# Nepta

Nepta is a second-order gm-C anti-alias filter for the vibration and current-sense channel of a
motor-drive chip, placed ahead of the channel's sampling ADC. A range pin selects a 5 MHz or a
20 MHz cutoff, and a 4-bit bias trim per range, set once at test, holds each cutoff within 5%. It
runs from 1.62 V to 1.98 V and from -40 C to 125 C on SKY130, and every block is built from the
kit's devices.

```
 trim_lo[3:0] trim_hi[3:0] range
        |
 +----------+ therm[14:0], rng, rng_b
 | trim_dec |---------+----------------+
 +----------+         |                |
       +----------+   | ib1..ib4       | to every gm_cell
 iref->| bias_dac |---+                |
       +----------+
        Rs       +----+    X    +----+    Y
 vin --/\/\----->| G1 |---+---->| G3 |---+----> outp, outn --> ADC sampling stage
                 +----+   |     +----+   |
                   | dp, dn tied         |
                 +----+   |              |
           Y --->| G4 |---+              |      C1 on X, C2 on Y, a side
                 +----+   |              |
                 +----+   |              |
           X --->| G2 |---+              |
                 +----+
```

The four transconductors form a Tow-Thomas biquad. Each is a current-mirror OTA whose output
mirror has four unit devices, and the range pin switches three of them off, so one tail current
serves both ranges. The bias DAC scales a PTAT reference by 0.5 x 4^(code/15), which gives steps of
9.7% from 0.5x to 2x. G1 and G4 share their mirror diodes, so the DC gain is the ratio of two NMOS
pairs. The design itself is described in [doc/design.rst](doc/design.rst).

## Results

Every figure below is from the extracted layout: gm_cell as Magic extracts it, four times in the
biquad, with bias_dac and the decoder from their schematics (signoff's table says "on the
schematic" for that reason). The figures come from the CI run of commit deffdea on a clean clone
(`.ci/run`, which runs `signoff run signoff/nepta.toml` and `signoff run signoff/gm_cell.toml`),
read from its `build/signoff/nepta/spec/table.md` and `report.json`. The margin is the distance of
the worst figure from its limit. The cutoff rows are after the production trim at 27 C and 1.8 V,
and the temperature rows hold that code. Stretch rows gate nothing, and every row that is missed
stands in `signoff/pending` with its reason. The datasheet (`doc/datasheet.rst`) gives the same
run as minimum, typical and maximum, with the model's records and the plots.

| row | limit | worst | unit | where | margin | status |
|---|---|---|---|---|---|---|
| cutoff_lo | -5 to 5 | 2.82 | % | tt, 27 C, 1.98 V, sample 4 | 2.18 | met |
| cutoff_hi | -5 to 5 | 2.35 | % | tt, 27 C, 1.8 V, sample 5 | 2.65 | met |
| cutoff_lo_corners | -5 to 5 | 2.20 | % | ff, 27 C, 1.98 V | 2.80 | met |
| cutoff_hi_corners | -5 to 5 | 2.48 | % | ff, 27 C, 1.98 V | 2.52 | met |
| cutoff_typ_lo, cutoff_typ_hi | -5 to 5 | -0.84, 0.74 | % | tt | 4.16 | met |
| cutoff_temp_lo | -30 to 30 | -14.46 | % | ss, 125 C | 15.54 | met |
| cutoff_temp_hi | -30 to 30 | -10.33 | % | ss, 125 C | 19.67 | met |
| dc_gain_lo | -0.5 to 0.5 | 0.173 | dB | tt, -40 C, sample 4 | 0.327 | met |
| dc_gain_hi | -0.5 to 0.5 | -0.166 | dB | tt, -40 C, sample 7 | 0.334 | met |
| dc_gain_lo_corners | -0.5 to 0.5 | -0.293 | dB | ss, 125 C | 0.207 | met |
| dc_gain_hi_corners | -0.5 to 0.5 | -0.230 | dB | ss, 125 C | 0.270 | met |
| thd | at most -40 | -44.13 | dBc | tt, sample 4 | 4.13 | met |
| thd_corners | at most -40 | -48.38 | dBc | ss | 8.38 | met |
| thd_ff_cold | at most -40 | -43.36 | dBc | ff, -40 C | 3.36 | met |
| thd_cold_samples | at most -40 | -34.95 | dBc | ff, -40 C, 1.98 V, sample 4 | -5.05 | missed, out of reach (pending) |
| thd_200 | at most -40 | -35.44 | dBc | ss | -4.56 | missed (stretch) |
| noise | at most 250 | 237.3 | uVrms | ss with low res and cap, 125 C | 12.7 | met |
| cmfb_pm | at least 50 | 54.36 | deg | ff, -40 C | 4.36 | met |
| cmfb_pm_rc_low | at least 50 | 55.92 | deg | ss with low res and cap, -40 C, 1.62 V | 5.92 | met |
| power | at most 3 | 2.461 | mW | tt | 0.539 | met |
| cutoff_top | at least 30 | 32.10 | MHz | tt | 2.10 | met (stretch) |
| function_tt, function | at least 30 | 34.61 | dB | ss with low res and cap | 4.61 | met |
| function_passband | at least -3.5 | -2.04 | dB | ss | 1.46 | met |
| startup | at most 10 | 1.63 | us | ss | 8.37 | met |
| startup_slow_ramp | at most 10 | 0 | us | ss | 10 | met |
| startup_late_iref | at most 10 | 2.79 | us | ss | 7.21 | met |
| headroom | at least 0 | -458.6 | mV | ff | -458.6 | missed, out of reach (pending) |
| mirror_ratio | 3.9 to 4.1 | 3.972 | | ff | 0.072 | met |
| model_lo | -3 to 3 | -0.22 | % | ss with low res and cap | 2.78 | met |
| model_hi | -3 to 3 | 0.63 | % | ff | 2.37 | met |
| dac_step | at most 10 | 9.695 | % | ss | 0.305 | met |
| dac_step_samples | at most 10 | 9.858 | % | tt, sample 2 | 0.142 | met |
| dac_ratio_lo | 0.475 to 0.525 | 0.4905 | | tt, sample 2 | 0.0155 | met |
| dac_ratio_hi | 1.9 to 2.1 | 1.976 | | tt, sample 2 | 0.076 | met |
| dac_match | at most 3 | 1.53 | % | tt, sample 6 | 1.47 | met |
| logic_bench, logic_reset | at most 0 | 0 | | tt | 0 | met |
| flow_violations | at most 0 | 0 | | flow | 0 | met |
| flow_slack_slow | at least 0 | 0.817 | ns | slow corner, 5% derate | 0.817 | met |
| flow_slack_fast | at least 0 | 0.308 | ns | fast corner, 5% derate | 0.308 | met |
| cmfb_pm_cell | at least 50 | 58.86 | deg | ff, -40 C (`signoff/gm_cell.toml`, SIGNOFF PASS) | 8.86 | met |

The planted faults (three in the filter's configuration, one in gm_cell's) were each caught in
the same run. Untrimmed, at code 8 and 27 C, the cutoff error over the same runs is -4.6% to
+25.4% in the low range and +1.2% to +46.9% in the high range, and the trim brings it within
-2.3% to +2.8%. gm_cell is 11542 um2 (`gm_cell.area_um2` of the same run). The thinnest margins
are the DAC's step over mismatch (0.14%, which the geometric law's own 9.68% step leaves) and the
CMFB loop at X in the high range (4.4 degrees, ff, -40 C). Widening the input pair from 9 to
10.5 um met the stretch row cutoff_top and gave the CMFB loop, the noise, the power and the DC
gain more margin, at the cost of THD (thd from -48.9 to -44.1 dBc, design notes, stretch rows).

The sign-off also runs a fourth corner, ss with low resistors and capacitors, for every row
without a corner list of its own, since at -40 C and 1.62 V it had the CMFB loop's least margin
(43.6 degrees, extracted, signoff sim at 86c151c, before the sink-gate switches were widened,
design notes). It gives the noise row's
worst figure, 237.3 uVrms at 125 C. THD over mismatch misses -40 dBc at ss and ff, -40 C
(thd_cold_samples), and three attempts show it out of reach in this OTA (design notes, THD over
mismatch cold). Over the thd row's five samples at tt the differential output offset is -0.9 mV
on average with a sigma of 10.9 mV (thd bench, `offset_mv`), and THD follows its size.

The CI run of deffdea took 24.4 minutes of wall time and 156 CPU-minutes (user and system) on 8
cores with nothing else running. The same runs as in the CI run of 140329f (14.5 minutes, 88
CPU-minutes) took 1.4 to 1.5 times as long here, for example dcgain's 36 runs 18.0 against 12.7
minutes, so this machine ran slower than that one. The new corner and the cold samples add about
30 run-minutes. Each bench's cost is below, from the same run: the time from the first to the
last file of each run folder under `build/signoff/nepta/spec/`, summed over the bench's runs (one
ngspice process a run, so about its CPU time). The filter's benches sum to 148 run-minutes, over
the plan's 120 for its configuration on this machine. The planted faults took another 2.5 minutes
and gm_cell's configuration under a minute of benches (0.4 run-minutes). Later CI runs on clean
clones gave the same figures and verdicts: 70f1d0b in 25.4 minutes and 162 CPU-minutes, e08975b
in 28.9 and 180, and 8e378f3 in 33.9 and 219. The last is over the budget of 30 minutes and 200
CPU-minutes. It ran the same runs, and each bench took 1.15 to 1.65 times as long as in the run
of deffdea (dcgain 24.3 run-minutes, 206.5 in all), so the machine ran slower again. The filter's
configuration has no margin left on a slow machine, and no bench has been made cheaper yet.

| bench | runs | run-minutes | longest run, minutes |
|---|---|---|---|
| cutoff | 45 | 30.6 | 1.1 |
| thd | 20 | 28.8 | 1.7 |
| function | 4 | 23.3 | 5.9 |
| dcgain | 36 | 18.0 | 0.8 |
| bias_dac | 14 | 14.7 | 1.7 |
| cmfb | 13 | 11.4 | 1.2 |
| startup | 2 | 10.0 | 5.1 |
| headroom | 2 | 3.3 | 1.6 |
| model | 4 | 3.0 | 0.8 |
| noise | 12 | 2.7 | 0.3 |
| power | 1 | 1.0 | 1.0 |
| flow | 1 | 0.9 | 0.9 |
| gm_cell, top, logic | 6 | 0.4 | 0.1 |

## Use

Two commands do everything on a fresh machine of this kind:

```
make filter         # builds everything, trims both ranges at typical, prints each code and cutoff
make test           # the product tests
```

Both install the pinned Python packages into `.venv` first. `.venv/bin/python -m nepta filter
--corner ss --range hi` trims at another corner of the sign-off table, for one range, and `make
signoff` runs the whole sign-off, as CI does in `.ci/run`. `make layout` draws gm_cell into
`build/layout/` (the picture below is `make layout_png`).

`make flow` places and routes the trim decoder with the stock OpenROAD flow into `build/flow/`, and
`make datasheet RUN="signoff run of commit ..."` writes the datasheet's tables and plots from the
last sign-off run in `build/signoff/` and the model records.

Three records are too long for CI and run as make targets, with their results committed:

| target | what it runs | record |
|---|---|---|
| `make sampler` | the whole filter with its ADC sampler clocked at 100 MS/s, both ranges, tt | `doc/sampler_run.csv` |
| `make crossings` | the function and headroom benches at every process corner, temperature end and supply end, each block's shortest bench at four crossings, the cmfb bench at ss with low passives, -40 C, 1.62 V, and the thd row's samples at tt and ff, -40 C | `doc/crossings.csv`, `doc/crossings.rst` |
| `make model_records` | the Verilog-A model fitted at tt, ss and ff: cutoff against code with the production trim, THD against swing and tone, and the response to 1 GHz beside the extracted cells' | `doc/model_calibration.csv`, `doc/model_thd.csv`, `doc/model_response.csv` |

The project needs these tools, which the machine's image carries: ngspice, xschem, Magic, Netgen,
KLayout, Yosys, Icarus Verilog, OpenVAF, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`,
GNU make, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. Python packages
are pinned in `requirements.txt`, and make installs them into `.venv`.

## Sign-off

`signoff run signoff/nepta.toml` judges the filter against the specification's locked limits in
`signoff/nepta.limits.toml`, with gm_cell simulated as Magic extracts it from its layout.
`signoff run signoff/gm_cell.toml` judges the drawn cell alone: DRC in Magic and in the kit's
KLayout deck, LVS with Netgen, and the common-mode margin of one extracted cell
(`signoff/gm_cell.limits.toml`). Each configuration also plants its faults (patches in
`tests/cases/`, listed in the design description) in a copy of the project and checks that the
row that each names fails there. Only the last line `SIGNOFF PASS` means signed off. Until then,
every row, cell and fault that is not met or not built yet is listed with its reason in
`signoff/pending`, and the run ends with `SIGNOFF OPEN`.

![gm_cell layout](doc/gm_cell_layout.png)

gm_cell is 168.2 x 68.3 um (11542 um2, the area figure of `signoff run signoff/gm_cell.toml` in the CI
run of 140329f).
The bias units stand in one matched row, the input pair and the CMFB's sense pairs are common
centroid with dummies, and each mirror diode stands among its units.

## Crossings

Beyond the sign-off corners, `make crossings` runs the function and headroom benches at every
process corner of the kit, both temperature ends and both supply ends, each block's shortest bench
at slow and cold, fast and hot at low supply, and with the passives against the transistors, the
cmfb bench at ss with low passives, -40 C and 1.62 V, and the thd row's mismatch samples at tt and
ff, -40 C. All 64 cases ran at commit 237c7d5 on the extracted gm_cell (52 minutes with four cases
at a time, 206 minutes summed over the cases).
The headroom bench reads the output common mode at codes 0 and 15 in both ranges, and the function
bench gives the AC gain of its passband tones beside the transient's. Every figure is in
`doc/crossings.csv`, and `doc/crossings.rst` has one row a case with the command that made it.
Everything held except the rows below, which `signoff/pending` lists with their causes.

| case | row | figure | limit |
|---|---|---|---|
| tt, ss, fs at 125 C, both supplies, and sf at 125 C, 1.62 V | headroom | -1000 mV: the output common mode at code 15 sits 104 to 131 mV above vcm and the bench takes the point as latched | at least 0 |
| ff at 125 C, both supplies; sf at 125 C, 1.98 V | headroom | -459 to -465 mV (diode cascodes and G3's output cascodes), -308 mV (diode cascodes) | at least 0 |
| fs, -40 C, 1.62 and 1.98 V | headroom | -37 and -47 mV (diode cascodes) | at least 0 |
| ss with low res and cap, ff with high, 27 C, 1.8 V | headroom | -37 and -187 mV | at least 0 |
| tt, ss and fs at 125 C, both supplies | startup | not measured: the low range's output common mode sits 23 to 36 mV above vcm at code 9 | within 20 mV |
| ss, 125 C, 1.62 V | function_passband | -3.77 dB (low range, fixed code 9; the AC response gives -3.72 dB) | at least -3.5 dB |
| tt, -40 C, 1.62 and 1.98 V; ff, -40 C, 1.62 V | thd, 5 samples | -37.8, -37.7 and -35.0 dBc | at most -40 dBc |

An output stack that holds every one of these but the diode cascodes at ff and fs was studied on
one cell and drawn (`doc/records/headroom_hot_4_stack_study.txt`, with its patch), but not kept:
on the extracted cell the thd row's samples missed -40 dBc with it (design notes, the output
stack at 125 C).

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics; `ota_cm` and `cmfb_dda` are typed out by their scripts, `bias_dac` by its leg script |
| `spice/` | hand-written `gm_cell` and `nepta_lpf` |
| `layout/` | the Magic script that draws gm_cell with the kit's device generators, and its picture script |
| `model/` | the Verilog-A model of gm_cell, compiled by OpenVAF into `build/model/` |
| `rtl/`, `synth/`, `tb/` | the trim decoder, its synthesis to kit cells and its testbenches |
| `flow/` | the decoder's OpenROAD flow configuration, constraints and timing script |
| `benches/` | ngspice decks and the Python commands that trim and measure |
| `nepta/` | product code: raw-file reader, measurements, trim search, ngspice sessions, device and netlist readers, the model's fit, the flow's report reader |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/cases/` | the planted faults (patches) and inputs that the tests write |
| `doc/` | datasheet with its generator and plots, design description, design review table, design notes, crossings, model records, and `records/` of design attempts with the scripts that made them |
